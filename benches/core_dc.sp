* core_dc: UP/DN mismatch of the drawn core against OUT

vdd vdd 0 {vdd}

* 10 uA reference from a PMOS mirror
iref_bench irefd 0 10u
xirefd irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xirefo iref irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* switch and code inputs through kit inverters, UP and DN on, calibration slice off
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

* core with OUT held directly
xcore iref upb dn up dnb cal trim0 trim1 trim2 trim3 offset0 offset1 out vdd 0 ledtrim_core
vout out 0 {vdd/2}

* offset off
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
let edge = 0

* read the supply and the window
op
let vsupply = v(vdd)
let vhigh = vsupply - 0.4
let vmid = vsupply / 2
let points = floor((vhigh - vlow) / 0.02 + 1e-6) + 1
alter vout dc = $&vmid

* try every code at VDD/2
dc vcode 0 15 1
let mismatch = i(vout) * 1e6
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
let lsb = (mismatch[15] - mismatch[0]) / 15
echo "best_code = $&best"
echo "trimmed_mid_ua = $&trimmed"
echo "dac_lsb_ua = $&lsb"

* sweep the window at the best code
alter vcode dc = $&best
let edge = vhigh + 1e-4
dc vout $&vlow $&edge 0.02
if length(i(vout)) = points
  let window = vecmax(abs(i(vout))) * 1e6
else
  let failures = failures + 1
end

* report, or fail the run
if failures = 0
  echo "window_mismatch_ua = $&window"
else
  echo "error = $&failures"
end
.endc
.end
