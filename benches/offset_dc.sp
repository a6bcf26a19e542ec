* offset_dc: DN current of the pump core at each offset setting, and the offset while CAL is high

vdd vdd 0 {vdd}

* 10 uA reference from a PMOS mirror
iref_bench irefd 0 10u
xirefd irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xirefo iref irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* DN on and UP off, mid-scale code, CAL and the setting through kit inverters
vupb_in upb_in 0 0
vup_in up_in 0 {vdd}
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}
vcal_in cal_in 0 {vdd}
vsetting setting 0 0
bo0 o0_in 0 v = {vdd} * (1 - floor(v(setting) + 0.5) + 2 * floor((v(setting) + 0.5) / 2))
bo1 o1_in 0 v = {vdd} * (1 - floor((v(setting) + 0.5) / 2))
xiupb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
xiup up_in 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
xidn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__inv_4
xidnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4
xical cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__inv_4
xit0 vdd 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_4
xit1 vdd 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_4
xit2 vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_4
xit3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_4
xio0 o0_in 0 0 vdd vdd offset0 sky130_fd_sc_hd__inv_4
xio1 o1_in 0 0 vdd vdd offset1 sky130_fd_sc_hd__inv_4

* core with OUT held; -i(vout) is the DN current
xcore iref upb dn up dnb cal trim0 trim1 trim2 trim3 offset0 offset1 out vdd 0 ledtrim_core
vout out 0 {vdd/2}

.control
set num_threads=1

let failures = 0
let vsupply = 0
let vmid = 0
let vhigh = 0
let currents = 0
let dn_off = 0
let ratio_1 = 0
let ratio_2 = 0
let ratio_3 = 0
let offset_default = 0
let ratio_low = 0
let ratio_high = 0
let low_off = 0
let low_on = 0
let high_off = 0
let high_on = 0
let cal_off = 0
let cal_on = 0
let leak = 0

* read the supply
op
let vsupply = v(vdd)
let vmid = vsupply / 2
let vhigh = vsupply - 0.4
alter vout dc = $&vmid

* every setting at VDD/2 with CAL low
dc vsetting 0 3 1
let currents = -i(vout) * 1e6
if length(currents) ne 4
  let failures = failures + 1
end
let dn_off = currents[0]
let ratio_1 = currents[1] / dn_off - 1
let ratio_2 = currents[2] / dn_off - 1
let ratio_3 = currents[3] / dn_off - 1
let offset_default = currents[1] - dn_off

* the default setting's (01) ratio at both window edges
alter vout dc = 0.4
alter vsetting dc = 0
op
let low_off = -i(vout) * 1e6
alter vsetting dc = 1
op
let low_on = -i(vout) * 1e6
let ratio_low = low_on / low_off - 1
echo "OUT at 0.4 V: DN $&low_off uA, $&low_on uA with the default offset"
alter vout dc = $&vhigh
alter vsetting dc = 0
op
let high_off = -i(vout) * 1e6
alter vsetting dc = 1
op
let high_on = -i(vout) * 1e6
let ratio_high = high_on / high_off - 1
echo "OUT at VDD - 0.4 V: DN $&high_off uA, $&high_on uA with the default offset"

* the offset while CAL is high, setting 3 against setting 0
alter vout dc = $&vmid
alter vcal_in dc = 0
alter vsetting dc = 0
op
let cal_off = -i(vout) * 1e6
alter vsetting dc = 3
op
let cal_on = -i(vout) * 1e6
let leak = abs(cal_on - cal_off)
echo "DN with CAL high: $&cal_off uA at setting 0, $&cal_on uA at setting 3"

* report, or fail the run
if failures = 0
  echo "dn_off_ua = $&dn_off"
  echo "offset_ratio_1 = $&ratio_1"
  echo "offset_ratio_2 = $&ratio_2"
  echo "offset_ratio_3 = $&ratio_3"
  echo "offset_default_ua = $&offset_default"
  echo "offset_ratio_low = $&ratio_low"
  echo "offset_ratio_high = $&ratio_high"
  echo "offset_in_cal_ua = $&leak"
else
  echo "error = $&failures"
end
.endc
.end
