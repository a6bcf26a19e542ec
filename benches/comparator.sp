Comparator testbench
.param vd=0 vd1=1m vd2=-1m
.csparam half={vdd/2}
.options reltol=1e-5

vdd vdd 0 {vdd}

* inputs held on 2 pF, released before each strobe
vinp inps 0 pwl(0 {vdd/2+vd1} 150n {vdd/2+vd1} 155n {vdd/2+vd2})
vinn inns 0 {vdd/2}
vhold hold 0 pwl(0 1 40n 1 40.1n 0 160n 0 160.1n 1 190n 1 190.1n 0)
sinp inps inp hold 0 release
sinn inns inn hold 0 release
.model release sw vt=0.5 vh=0.1 ron=1k roff=1e15
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* strobe from a logic buffer
vstb stbs 0 pulse(0 {vdd} 50n 100p 100p 99.9n 150n)
xbstb stbs 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xdut inp inn strobe cmp vdd 0 comparator

* logic input as the load of CMP
xbcmp cmp 0 0 vdd vdd cmpx sky130_fd_sc_hd__buf_2

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
let full = 2 * half
set hv = $&half

* offset by bisection of INP - INN, one strobe each, ten steps of the 40 mV span to 39 uV
let low = -20e-3
let high = 20e-3
let step = 0
while step lt 10
  let mid = (low + high) / 2
  alterparam vd1 = $&mid
  reset
  * only the settled decision is read, so the step may grow to 0.2 ns away from the edges
  tran 20p 120n 0 0.2n
  meas tran cmp_end find v(cmp) at=118n
  if cmp_end gt half
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let offset = (low + high) / 2
let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"

* +1 mV then -1 mV about the trip point
let above = offset + 1e-3
let below = offset - 1e-3
alterparam vd1 = $&above
alterparam vd2 = $&below
reset
tran 20p 320n
meas tran decide_pos trig v(strobe) val=$hv rise=1 targ v(cmp) val=$hv rise=1
meas tran decide_neg trig v(strobe) val=$hv rise=2 targ v(cmp) val=$hv fall=1
let decide_ns_pos = decide_pos * 1e9
let decide_ns_neg = decide_neg * 1e9
echo "decide_ns_pos = $&decide_ns_pos"
echo "decide_ns_neg = $&decide_ns_neg"

* input movement over each strobe, single ended and differential
meas tran inp0 find v(inp) at=49n
meas tran inn0 find v(inn) at=49n
meas tran inp_max max v(inp) from=49n to=155n
meas tran inp_min min v(inp) from=49n to=155n
meas tran inn_max max v(inn) from=49n to=155n
meas tran inn_min min v(inn) from=49n to=155n
let kick = vector(4)
let kick[0] = abs(inp_max - inp0)
let kick[1] = abs(inp_min - inp0)
let kick[2] = abs(inn_max - inn0)
let kick[3] = abs(inn_min - inn0)
let kickback_mv = vecmax(kick) * 1e3
echo "kickback_mv = $&kickback_mv"
let tdec = decide_pos + 50e-9
let vdiff = v(inp) - v(inn)
meas tran diff0 find vdiff at=49n
meas tran diff_max max vdiff from=49n to=$&tdec
meas tran diff_min min vdiff from=49n to=$&tdec
let dk = vector(2)
let dk[0] = abs(diff_max - diff0)
let dk[1] = abs(diff_min - diff0)
let kickback_diff_mv = vecmax(dk) * 1e3
echo "kickback_diff_mv = $&kickback_diff_mv"
meas tran inp_high find v(inp) at=149n
meas tran inp_end find v(inp) at=159n
let kickback_high_mv = (inp_high - inp0) * 1e3
let kickback_cycle_mv = (inp_end - inp0) * 1e3
echo "kickback_high_mv = $&kickback_high_mv"
echo "kickback_cycle_mv = $&kickback_cycle_mv"

* supply current with STROBE low
meas tran idle avg i(vdd) from=10n to=40n
let idle_na = -idle * 1e9
echo "idle_na = $&idle_na"
.endc
.end
