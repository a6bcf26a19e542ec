* margins: stack margins and compensation of the core built from its schematic leaves

* The drawn core is simulated extracted elsewhere, where its devices are renumbered.
* Device probes need the schematic leaves, so this deck builds the core from them.
* With capacitance-only extraction its DC operating point is the layout's too.
.include $ROOT/build/xschem/cp_core.spice
.include $ROOT/build/xschem/trim_dac.spice
.include $ROOT/build/xschem/comp_charge.spice
.include $ROOT/build/xschem/comp_discharge.spice

* core from its leaves, with and without the two compensators
.subckt core_schematic IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD VSS
xpump IREF UPB DN UP DNB VBP VCP VBN VCN XP XN XPD SN OUT VDD VSS cp_core
xtrim UPB UP CAL TRIM0 TRIM1 TRIM2 TRIM3 VBP XP XPD VDD VSS trim_dac
xcharge OUT UPB XP VCN VDD VSS comp_charge
xdischarge OUT DN XN VDD VSS comp_discharge
.ends core_schematic
.subckt core_plain IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD VSS
xpump IREF UPB DN UP DNB VBP VCP VBN VCN XP XN XPD SN OUT VDD VSS cp_core
xtrim UPB UP CAL TRIM0 TRIM1 TRIM2 TRIM3 VBP XP XPD VDD VSS trim_dac
.ends core_plain

vdd vdd 0 {vdd}

* 10 uA references from a PMOS mirror, one for each core
iref_bench irefd 0 10u
xirefd irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xirefo iref irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xirefp iref_plain irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* switch and code inputs through kit inverters, UP and DN on, CAL low
vupb_in upb_in 0 {vdd}
vup_in up_in 0 0
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}
vcal_in cal_in 0 {vdd}
vcode code 0 0
bt0 t0_in 0 v = {vdd} * (1 - floor(v(code) + 0.5) + 2 * floor((v(code) + 0.5) / 2))
bt1 t1_in 0 v = {vdd} * (1 - floor((v(code) + 0.5) / 2) + 2 * floor((v(code) + 0.5) / 4))
bt2 t2_in 0 v = {vdd} * (1 - floor((v(code) + 0.5) / 4) + 2 * floor((v(code) + 0.5) / 8))
bt3 t3_in 0 v = {vdd} * (1 - floor((v(code) + 0.5) / 8))
xiupb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
xiup up_in 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
xidn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__inv_4
xidnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4
xical cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__inv_4
xit0 t0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_4
xit1 t1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_4
xit2 t2_in 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_4
xit3 t3_in 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_4

* both cores with OUT held at VCTRL
xcore iref upb dn up dnb cal trim0 trim1 trim2 trim3 vctrl vdd 0 core_schematic
xplain iref_plain upb dn up dnb cal trim0 trim1 trim2 trim3 out_plain vdd 0 core_plain
vctrl vctrl 0 {vdd/2}
bplain out_plain 0 v = v(vctrl)

.control
set num_threads=1

* results kept across analyses
let failures = 0
let vsupply = 0
let vlow = 0.4
let vhigh = 0
let points = 0
let mismatch = vector(16)
let code = 0
let best = 0
let edge = 0
let margins = vector(8)
let margin = 0
let smallest = 0
let sense_low = 0
let sense_high = 0
let sense_current_low = 0
let sense_current_high = 0
let comp_currents = vector(8)
let drop_dn_switch_low = 0
let drop_up_switch_low = 0
let drop_dn_switch_high = 0
let drop_up_switch_high = 0
let spread = 0
let spread_plain = 0

* read the supply and the window
op
let vsupply = v(vdd)
let vhigh = vsupply - 0.4
let points = floor((vhigh - vlow) / 0.02 + 1e-6) + 1
let edge = vsupply / 2
alter vctrl dc = $&edge

* best code at VDD/2
dc vcode 0 15 1
let mismatch = i(vctrl)
if length(mismatch) ne 16
  let failures = failures + 1
end
let code = 1
repeat 15
  if abs(mismatch[code]) < abs(mismatch[best])
    let best = code
  end
  let code = code + 1
end
alter vcode dc = $&best
echo "best_code = $&best"

* source and cascode of UP and DN at the lower edge, and the charge compensator's sensor
let edge = vlow
alter vctrl dc = $&edge
op
let margins[0] = 1e3 * (abs(@m.xcore.xpump.xm20.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xpump.xm20.msky130_fd_pr__nfet_01v8[vdsat])
let margins[1] = 1e3 * (abs(@m.xcore.xpump.xm19.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xpump.xm19.msky130_fd_pr__nfet_01v8[vdsat])
let margins[2] = 1e3 * (abs(@m.xcore.xpump.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xpump.xm17.msky130_fd_pr__pfet_01v8[vdsat]))
let margins[3] = 1e3 * (abs(@m.xcore.xpump.xm18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xpump.xm18.msky130_fd_pr__pfet_01v8[vdsat]))
let sense_low = 1e3 * (@m.xcore.xcharge.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xcharge.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sense_current_low = 1e6 * @m.xcore.xcharge.xm1.msky130_fd_pr__nfet_01v8[id]
let comp_currents[0] = 1e6 * abs(@m.xcore.xcharge.xm3.msky130_fd_pr__pfet_01v8[id])
let comp_currents[1] = 1e6 * abs(@m.xcore.xcharge.xm5.msky130_fd_pr__pfet_01v8[id])
let comp_currents[2] = 1e6 * abs(@m.xcore.xdischarge.xm2.msky130_fd_pr__nfet_01v8[id])
let comp_currents[3] = 1e6 * abs(@m.xcore.xdischarge.xm4.msky130_fd_pr__nfet_01v8[id])
let drop_dn_switch_low = 1e3 * v(xcore.sn)
let drop_up_switch_low = 1e3 * (v(vdd) - v(xcore.xpump.sp))

* the same at the upper edge
let edge = vhigh
alter vctrl dc = $&edge
op
let margins[4] = 1e3 * (abs(@m.xcore.xpump.xm20.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xpump.xm20.msky130_fd_pr__nfet_01v8[vdsat])
let margins[5] = 1e3 * (abs(@m.xcore.xpump.xm19.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xpump.xm19.msky130_fd_pr__nfet_01v8[vdsat])
let margins[6] = 1e3 * (abs(@m.xcore.xpump.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xpump.xm17.msky130_fd_pr__pfet_01v8[vdsat]))
let margins[7] = 1e3 * (abs(@m.xcore.xpump.xm18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xpump.xm18.msky130_fd_pr__pfet_01v8[vdsat]))
let sense_high = 1e3 * (@m.xcore.xcharge.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xcharge.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sense_current_high = 1e6 * @m.xcore.xcharge.xm1.msky130_fd_pr__nfet_01v8[id]
let comp_currents[4] = 1e6 * abs(@m.xcore.xcharge.xm3.msky130_fd_pr__pfet_01v8[id])
let comp_currents[5] = 1e6 * abs(@m.xcore.xcharge.xm5.msky130_fd_pr__pfet_01v8[id])
let comp_currents[6] = 1e6 * abs(@m.xcore.xdischarge.xm2.msky130_fd_pr__nfet_01v8[id])
let comp_currents[7] = 1e6 * abs(@m.xcore.xdischarge.xm4.msky130_fd_pr__nfet_01v8[id])
let drop_dn_switch_high = 1e3 * v(xcore.sn)
let drop_up_switch_high = 1e3 * (v(vdd) - v(xcore.xpump.sp))
let smallest = vecmin(margins)

* print the margins, Vds - Vdsat in mV
let margin = margins[0]
echo "margin_dn_source_low_mv = $&margin"
let margin = margins[1]
echo "margin_dn_cascode_low_mv = $&margin"
let margin = margins[2]
echo "margin_up_source_low_mv = $&margin"
let margin = margins[3]
echo "margin_up_cascode_low_mv = $&margin"
let margin = margins[4]
echo "margin_dn_source_high_mv = $&margin"
let margin = margins[5]
echo "margin_dn_cascode_high_mv = $&margin"
let margin = margins[6]
echo "margin_up_source_high_mv = $&margin"
let margin = margins[7]
echo "margin_up_cascode_high_mv = $&margin"
echo "drop_dn_switch_low_mv = $&drop_dn_switch_low"
echo "drop_up_switch_low_mv = $&drop_up_switch_low"
echo "drop_dn_switch_high_mv = $&drop_dn_switch_high"
echo "drop_up_switch_high_mv = $&drop_up_switch_high"

* the sensor is in triode where Vds - Vdsat is negative
echo "sense_triode_low_mv = $&sense_low"
echo "sense_triode_high_mv = $&sense_high"
echo "sense_current_low_ua = $&sense_current_low"
echo "sense_current_high_ua = $&sense_current_high"

* compensator mirrors at both edges, against the finger ratios of 1/12 and 1/62
let value = comp_currents[0]
echo "charge_reference_low_ua = $&value"
let value = comp_currents[1]
echo "charge_output_low_ua = $&value"
let value = comp_currents[4]
echo "charge_reference_high_ua = $&value"
let value = comp_currents[5]
echo "charge_output_high_ua = $&value"
let value = comp_currents[5] / comp_currents[4] * 12
echo "charge_ratio_high_of_stated = $&value"
let value = comp_currents[2]
echo "discharge_reference_low_ua = $&value"
let value = comp_currents[3]
echo "discharge_output_low_ua = $&value"
let value = comp_currents[3] / comp_currents[2] * 62
echo "discharge_ratio_low_of_stated = $&value"
let value = comp_currents[6]
echo "discharge_reference_high_ua = $&value"
let value = comp_currents[7]
echo "discharge_output_high_ua = $&value"

* spread of I_UP - I_DN over the window, with and without the compensators
let edge = vhigh + 1e-4
save i(vctrl) i(bplain)
dc vctrl $&vlow $&edge 0.02
if length(i(vctrl)) = points
  let spread = (vecmax(i(vctrl)) - vecmin(i(vctrl))) * 1e6
  let spread_plain = (vecmax(i(bplain)) - vecmin(i(bplain))) * 1e6
  let compensated_ua = i(vctrl) * 1e6
  let uncompensated_ua = i(bplain) * 1e6
  set wr_singlescale
  set wr_vecnames
  wrdata mismatch_curves.txt compensated_ua uncompensated_ua
else
  let failures = failures + 1
end

* report, or fail the run
if failures = 0
  echo "min_margin_mv = $&smallest"
  echo "spread_compensated_ua = $&spread"
  echo "spread_uncompensated_ua = $&spread_plain"
else
  echo "error = $&failures"
end
.endc
.end
