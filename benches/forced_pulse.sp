* forced_pulse: four forced UP and DN pulses into the calibration capacitor

vdd vdd 0 {vdd}

* 10 uA reference from a PMOS mirror
iref_bench irefd 0 10u
xirefd irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xirefo iref irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pulse inputs, dc levels hold UP and DN on for the operating points
vupb_in upb_in 0 dc {vdd} pulse(0 {vdd} 400n 100p 100p 99.9n 200n 4)
vup_in up_in 0 dc 0 pulse({vdd} 0 400n 100p 100p 99.9n 200n 4)
vdn_in dn_in 0 dc 0 pulse({vdd} 0 400n 100p 100p 99.9n 200n 4)
vdnb_in dnb_in 0 dc {vdd} pulse(0 {vdd} 400n 100p 100p 99.9n 200n 4)
vpre_in pre_in 0 dc 0 pwl(0 0 40n 0 40.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd})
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
xipre pre_in 0 0 vdd vdd pre sky130_fd_sc_hd__inv_4
xical cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__inv_4
xit0 t0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_4
xit1 t1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_4
xit2 t2_in 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_4
xit3 t3_in 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_4

* core and routing switches
xcore iref upb dn up dnb cal trim0 trim1 trim2 trim3 offset0 offset1 out vdd 0 ledtrim_core
xroute out vctrl vcal vref vhalf cal pre vdd 0 cal_route
rhalf vhalf_source vhalf 10k
vhalf vhalf_source 0 {vdd/2}
vctrl vctrl 0 {vdd/2}

* known charge of 100 fC into VCAL to read its capacitance, then a precharge that ends on the
* falling REF edge 100 ns before the first pulse, as ledtrim_cal times it
iknown 0 vcal pulse(0 1u 60n 1n 1n 99n 2u 1)

* bench current that draws the DC mismatch off VCAL during each pulse, so VCAL stays near VHALF
icancel vcal 0 pulse(0 0 400n 100p 100p 99.9n 200n 4)

* offset off
xioff0 vdd 0 0 vdd vdd offset0 sky130_fd_sc_hd__inv_4
xioff1 vdd 0 0 vdd vdd offset1 sky130_fd_sc_hd__inv_4

.control
set num_threads=1

* results kept across analyses
let failures = 0
let vsupply = 0
let mismatch = vector(16)
let code = 0
let best = 0
let static = 0
let ccal = 0
let static_code = 0

* read the supply
op
let vsupply = v(vdd)

* try every code at VDD/2 with S1 closed, UP and DN on
dc vcode 0 15 1
let mismatch = i(vctrl) * 1e6
if length(mismatch) ne 16
  let failures = failures + 1
end

* pick the code nearest to zero mismatch and set it
let best = 0
let code = 1
repeat 15
  if abs(mismatch[code]) < abs(mismatch[best])
    let best = code
  end
  let code = code + 1
end
echo "best_code = $&best"
alter vcode dc = $&best

* measure UP - DN in calibration, VCAL held at VHALF through S3
alter vcal_in dc = 0
op
let static = i(vhalf) * 1e6
echo "static_mismatch_ua = $&static"

* known charge, precharge, release and pulse
tran 50p 1210n 0 0.5n
meas tran vknown_start find v(vcal) at=50n
meas tran vknown_end find v(vcal) at=190n
meas tran vcal_start find v(vcal) at=390n
meas tran vcal_end find v(vcal) at=1200n
let ccal = 100e-15 / (vknown_end - vknown_start)
let pulsed = (vcal_end - vcal_start) * ccal / 400e-9 * 1e6
let forced = pulsed - static
let ccal_pf = ccal * 1e12
echo "ccal_pf = $&ccal_pf"
echo "pulsed_mismatch_ua = $&pulsed"
if failures = 0
  let forced_abs = abs(forced)
  echo "forced_error_ua = $&forced"
  echo "forced_error_abs_ua = $&forced_abs"
else
  echo "error = $&failures"
end

* settling of the switched nodes at the first turn-on
meas tran sp_low find v(xcore.xpump_sp) at=399n
meas tran sp_high find v(xcore.xpump_sp) at=450n
meas tran sn_high find v(xcore.sn) at=399n
meas tran sn_low find v(xcore.sn) at=450n
let sp10 = sp_low + 0.1 * (sp_high - sp_low)
let sp90 = sp_low + 0.9 * (sp_high - sp_low)
let sn90 = sn_low + 0.9 * (sn_high - sn_low)
let sn10 = sn_low + 0.1 * (sn_high - sn_low)
meas tran sp_t10 when v(xcore.xpump_sp) = $&sp10 rise=1
meas tran sp_t90 when v(xcore.xpump_sp) = $&sp90 rise=1
meas tran sn_t90 when v(xcore.sn) = $&sn90 fall=1
meas tran sn_t10 when v(xcore.sn) = $&sn10 fall=1
let tau_up = (sp_t90 - sp_t10) / ln(9) * 1e9
let tau_dn = (sn_t10 - sn_t90) / ln(9) * 1e9
echo "tau_up_switched_ns = $&tau_up"
echo "tau_dn_switched_ns = $&tau_dn"

* the same at codes 0, 8 and 15, with the DC mismatch drawn off VCAL by the bench
foreach code 0 8 15
  alter vcode dc = $code
  op
  let static_code = i(vhalf)
  alter @icancel[pulse] = [ 0 $&static_code 400n 100p 100p 99.9n 200n 4 ]
  tran 50p 1210n 0 0.5n
  meas tran vcal_start find v(vcal) at=390n
  meas tran vcal_end find v(vcal) at=1200n
  let forced_code = (vcal_end - vcal_start) * ccal / 400e-9 * 1e6
  let forced_code_abs = abs(forced_code)
  let static_ua = static_code * 1e6
  echo "static_mismatch_ua_code$code = $&static_ua"
  echo "forced_error_abs_ua_code$code = $&forced_code_abs"
end
alter vcode dc = $&best

.endc
.end
