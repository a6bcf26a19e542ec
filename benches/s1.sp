* s1: resistance and leakage of the loop switch S1

vdd vdd 0 {vdd}

* CAL and PRE through kit inverters
vcal_in cal_in 0 {vdd}
vpre_in pre_in 0 {vdd}
xical cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__inv_4
xipre pre_in 0 0 vdd vdd pre sky130_fd_sc_hd__inv_4

* OUT forced by a bench current, VCTRL held, VCAL and VREF held at VHALF through S3
xroute out vctrl vcal vref vhalf cal pre vdd 0 cal_route
rhalf vhalf_source vhalf 10k
vhalf vhalf_source 0 {vdd/2}
vctrl vctrl 0 {vdd/2}
iforce 0 out 10u

.control
set num_threads=1

* results kept across analyses
let failures = 0
let vsupply = 0
let vlow = 0.4
let vhigh = 0
let points = 0
let edge = 0
let rmax = 0
let leak_low = 0
let leak_high = 0
let leak = 0

* read the supply and the window
op
let vsupply = v(vdd)
let vhigh = vsupply - 0.4
let points = floor((vhigh - vlow) / 0.02 + 1e-6) + 1

* S1 closed, 10 uA through it over the window
let edge = vhigh + 1e-4
dc vctrl $&vlow $&edge 0.02
if length(v(out)) = points
  let rmax = vecmax((v(out) - v(vctrl)) / 10e-6)
else
  let failures = failures + 1
end

* S1 open, OUT at VHALF through S2 and S3, channel current at both window edges
alter iforce dc = 0
alter vcal_in dc = 0
alter vpre_in dc = 0
alter vctrl dc = $&vlow
op
let leak_low = (@m.xroute.xm1.msky130_fd_pr__nfet_01v8[id] - @m.xroute.xm2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
alter vctrl dc = $&vhigh
op
let leak_high = (@m.xroute.xm1.msky130_fd_pr__nfet_01v8[id] - @m.xroute.xm2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let leak = max(abs(leak_low), abs(leak_high))

* report, or fail the run
if failures = 0
  echo "s1_rmax_ohm = $&rmax"
  echo "s1_leak_low_na = $&leak_low"
  echo "s1_leak_high_na = $&leak_high"
  echo "s1_leak_na = $&leak"
else
  echo "error = $&failures"
end
.endc
.end
