* pump_dc: UP/DN currents of the pump core against VCTRL

vdd vdd 0 {vdd}

* 10 uA reference from a PMOS mirror
iref_bench irefd 0 10u
xirefd irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xirefo iref irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* switch and code inputs through kit inverters, UP and DN on, CAL low
vupb_in upb_in 0 {vdd}
vup_in up_in 0 0
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}
vcal_in cal_in 0 {vdd}
vpre_in pre_in 0 {vdd}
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
xipre pre_in 0 0 vdd vdd pre sky130_fd_sc_hd__inv_4
xit0 t0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_4
xit1 t1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_4
xit2 t2_in 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_4
xit3 t3_in 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_4

* core with S1 closed onto the held VCTRL, S3 holding VCAL at VHALF
xcore iref upb dn up dnb cal trim0 trim1 trim2 trim3 offset0 offset1 out vdd 0 ledtrim_core
xroute out vctrl vcal vref vhalf cal pre vdd 0 cal_route
rhalf vhalf_source vhalf 10k
vhalf vhalf_source 0 {vdd/2}
vctrl vctrl 0 {vdd/2}

* reads 1 in a mismatch sample
vsample sample 0 {MC_MM_SWITCH}

* offset off, its drivers placed last so that the other instances keep their mismatch draws
xioff0 vdd 0 0 vdd vdd offset0 sky130_fd_sc_hd__inv_4
xioff1 vdd 0 0 vdd vdd offset1 sky130_fd_sc_hd__inv_4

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
let normal = 0
let calibrating = 0
let spread = 0
let trimmed = 0
let untrimmed = 0
let lsb = 0
let centre = 0
let span_negative = 0
let span_positive = 0
let half = 0
let half_error = 0
let current_mid = 0
let current_error_mid = 0
let coarse = 0
let sample = 0
let up_mid = 0
let dn_mid = 0

* read the supply and the window
op
let vsupply = v(vdd)
let sample = v(sample)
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

* half-LSB slice: CAL high turns it off, S3 holds VCAL at VHALF
op
let normal = i(vctrl) * 1e6
alter vcal_in dc = 0
alter vpre_in dc = 0
op
let calibrating = i(vhalf) * 1e6
let half = normal - calibrating
let half_error = abs(half - lsb / 2)
echo "half_lsb_ua = $&half"
echo "half_lsb_error_ua = $&half_error"

* CAL low again, S1 closed onto VCTRL
alter vcal_in dc = $&vsupply
alter vpre_in dc = $&vsupply

* a mismatch sample stops after the current at VDD/2, the corner runs sweep the window
if sample > 0.5
  echo "mismatch sample: window sweeps are made in the corner runs"
  alter vctrl dc = $&vmid
  alter vdn_in dc = $&vsupply
  alter vdnb_in dc = 0
  op
  let up_mid = i(vctrl)
  alter vupb_in dc = 0
  alter vup_in dc = $&vsupply
  alter vdn_in dc = 0
  alter vdnb_in dc = $&vsupply
  op
  let dn_mid = -i(vctrl)
  let current_error_mid = 100 * abs((up_mid + dn_mid) / 2 - 25e-6) / 25e-6
  echo "current_error_mid_pct = $&current_error_mid"
  if failures > 0
    echo "error = $&failures"
  end
else

* sweep the window with UP and DN on
  let edge = vhigh + 1e-4
  dc vctrl $&vlow $&edge 0.02
  if length(i(vctrl)) = points
    let window = vecmax(abs(i(vctrl))) * 1e6
    let spread = (vecmax(i(vctrl)) - vecmin(i(vctrl))) * 1e6
  else
    let failures = failures + 1
  end

* sweep UP alone, then DN alone, in 50 mV steps
  let coarse = floor((vhigh - vlow) / 0.05 + 1e-6) + 1
  let edge = vlow + 0.05 * (coarse - 1) + 1e-4
  alter vdn_in dc = $&vsupply
  alter vdnb_in dc = 0
  dc vctrl $&vlow $&edge 0.05
  set up_plot = $curplot
  if length(i(vctrl)) ne coarse
    let failures = failures + 1
  end
  alter vupb_in dc = 0
  alter vup_in dc = $&vsupply
  alter vdn_in dc = 0
  alter vdnb_in dc = $&vsupply
  dc vctrl $&vlow $&edge 0.05
  if length(i(vctrl)) = coarse
    let average = ({$up_plot}.i(vctrl) - i(vctrl)) / 2
    let currents = 100 * vecmax(abs(average - 25e-6)) / 25e-6
    let current_mid = average[floor(coarse / 2)] * 1e6
  else
    let failures = failures + 1
  end

* report, or fail the run
  if failures = 0
    echo "window_mismatch_ua = $&window"
    echo "window_spread_ua = $&spread"
    echo "current_error_pct = $&currents"
    echo "current_mid_ua = $&current_mid"
  else
    echo "error = $&failures"
  end
end
.endc
.end
