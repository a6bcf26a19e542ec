* pump_dc: UP/DN currents of the pump core against VCTRL

.include $ROOT/spice/ledtrim_core.spice

vdd vdd 0 {vdd}

* 10 uA reference from a PMOS mirror
iref_bench irefd 0 10u
xirefd irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xirefo iref irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* switch and code inputs through kit inverters, UP and DN on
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

* core with S1 closed onto the held VCTRL
xcore iref upb dn up dnb cal trim0 trim1 trim2 trim3 out vdd 0 ledtrim_core
xroute out vctrl vcal vref vhalf cal pre vdd 0 cal_route
vpre pre 0 0
rhalf vhalf_source vhalf 10k
vhalf vhalf_source 0 {vdd/2}
vctrl vctrl 0 {vdd/2}

.control
set num_threads=1

* results kept across analyses
let failures = 0
let vsupply = 0
let vlow = 0.4
let vhigh = 0
let vmid = 0
let points = 0
let mismatch = vector(16)
let code = 0
let best = 0
let window = 0
let currents = 0
let edge = 0

* read the supply and the window
op
let vsupply = v(vdd)
let vhigh = vsupply - 0.4
let vmid = vsupply / 2
let points = floor((vhigh - vlow) / 0.02 + 1e-6) + 1
alter vctrl dc = $&vmid

* try every code at VDD/2, UP and DN on
dc vcode 0 15 1
let mismatch = i(vctrl) * 1e6
if length(mismatch) ne 16
  let failures = failures + 1
end

* pick the code nearest to zero mismatch
let best = 0
let code = 1
repeat 15
  if abs(mismatch[code]) < abs(mismatch[best])
    let best = code
  end
  let code = code + 1
end
let trimmed = abs(mismatch[best])
let untrimmed = mismatch[8]
let lsb = (mismatch[15] - mismatch[0]) / 15
let centre = (mismatch[7] + mismatch[8]) / 2
let span_negative = mismatch[0] - centre
let span_positive = mismatch[15] - centre
echo "best_code = $&best"
echo "trimmed_mid_ua = $&trimmed"
echo "untrimmed_mid_ua = $&untrimmed"
echo "dac_lsb_ua = $&lsb"
echo "dac_span_neg_ua = $&span_negative"
echo "dac_span_pos_ua = $&span_positive"

* set the best code
alter vcode dc = $&best

* margins at both window edges, UP and DN on
let edge = vlow
alter vctrl dc = $&edge
op
let drop_dn_switch_low = 1e3 * v(xcore.xpump.sn)
let margin_dn_source_low = 1e3 * (abs(@m.xcore.xpump.xm20.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xpump.xm20.msky130_fd_pr__nfet_01v8[vdsat])
let margin_dn_cascode_low = 1e3 * (abs(@m.xcore.xpump.xm19.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xpump.xm19.msky130_fd_pr__nfet_01v8[vdsat])
let drop_up_switch_low = 1e3 * (v(vdd) - v(xcore.xpump.sp))
let margin_up_source_low = 1e3 * (abs(@m.xcore.xpump.xm17.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xpump.xm17.msky130_fd_pr__pfet_01v8[vdsat])
let margin_up_cascode_low = 1e3 * (abs(@m.xcore.xpump.xm18.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xpump.xm18.msky130_fd_pr__pfet_01v8[vdsat])
echo "drop_dn_switch_low_mv = $&drop_dn_switch_low"
echo "margin_dn_source_low_mv = $&margin_dn_source_low"
echo "margin_dn_cascode_low_mv = $&margin_dn_cascode_low"
echo "drop_up_switch_low_mv = $&drop_up_switch_low"
echo "margin_up_source_low_mv = $&margin_up_source_low"
echo "margin_up_cascode_low_mv = $&margin_up_cascode_low"
let edge = vhigh
alter vctrl dc = $&edge
op
let drop_dn_switch_high = 1e3 * v(xcore.xpump.sn)
let margin_dn_source_high = 1e3 * (abs(@m.xcore.xpump.xm20.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xpump.xm20.msky130_fd_pr__nfet_01v8[vdsat])
let margin_dn_cascode_high = 1e3 * (abs(@m.xcore.xpump.xm19.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xpump.xm19.msky130_fd_pr__nfet_01v8[vdsat])
let drop_up_switch_high = 1e3 * (v(vdd) - v(xcore.xpump.sp))
let margin_up_source_high = 1e3 * (abs(@m.xcore.xpump.xm17.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xpump.xm17.msky130_fd_pr__pfet_01v8[vdsat])
let margin_up_cascode_high = 1e3 * (abs(@m.xcore.xpump.xm18.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xpump.xm18.msky130_fd_pr__pfet_01v8[vdsat])
echo "drop_dn_switch_high_mv = $&drop_dn_switch_high"
echo "margin_dn_source_high_mv = $&margin_dn_source_high"
echo "margin_dn_cascode_high_mv = $&margin_dn_cascode_high"
echo "drop_up_switch_high_mv = $&drop_up_switch_high"
echo "margin_up_source_high_mv = $&margin_up_source_high"
echo "margin_up_cascode_high_mv = $&margin_up_cascode_high"

* sweep the window with UP and DN on
let edge = vhigh + 1e-4
dc vctrl $&vlow $&edge 0.02
if length(i(vctrl)) = points
  let window = vecmax(abs(i(vctrl))) * 1e6
else
  let failures = failures + 1
end

* sweep UP alone, then DN alone
alter vdn_in dc = $&vsupply
alter vdnb_in dc = 0
dc vctrl $&vlow $&edge 0.02
set up_plot = $curplot
if length(i(vctrl)) ne points
  let failures = failures + 1
end
alter vupb_in dc = 0
alter vup_in dc = $&vsupply
alter vdn_in dc = 0
alter vdnb_in dc = $&vsupply
dc vctrl $&vlow $&edge 0.02
if length(i(vctrl)) = points
  let average = ({$up_plot}.i(vctrl) - i(vctrl)) / 2
  let currents = 100 * vecmax(abs(average - 25e-6)) / 25e-6
else
  let failures = failures + 1
end

* report, or fail the run
if failures = 0
  echo "window_mismatch_ua = $&window"
  echo "current_error_pct = $&currents"
else
  echo "error = $&failures"
end
.endc
.end
