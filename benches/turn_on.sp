* turn_on: branch turn-on of the drawn core after 100 ns off, OUT held at VDD/2

.param ton=400n toff=600n
.csparam half={vdd/2}
vdd vdd 0 {vdd}

* 10 uA reference from a PMOS mirror
iref_bench irefd 0 10u
xirefd irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xirefo iref irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* UP alone from 400 ns to 600 ns, DN alone from 800 ns to 1000 ns, each after at least 200 ns off
* Each pin pair comes from one PWL through two kit inverters, so a copy switches on its branch's edge.
vupb_in upb_in 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd} {toff} {vdd} {toff+0.1n} 0)
vup_in up_in 0 pwl(0 {vdd} {ton} {vdd} {ton+0.1n} 0 {toff} 0 {toff+0.1n} {vdd})
vdn_in dn_in 0 pwl(0 {vdd} {ton+400n} {vdd} {ton+400.1n} 0 {toff+400n} 0 {toff+400.1n} {vdd})
vdnb_in dnb_in 0 pwl(0 0 {ton+400n} 0 {ton+400.1n} {vdd} {toff+400n} {vdd} {toff+400.1n} 0)
xiupb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
xiup up_in 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
xidn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__inv_4
xidnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4

* mid-scale code, CAL low
xical vdd 0 0 vdd vdd cal sky130_fd_sc_hd__inv_4
xit0 vdd 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_4
xit1 vdd 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_4
xit2 vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_4
xit3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_4

* core with OUT held at VDD/2; i(vout) is UP positive, DN negative
xcore iref upb dn up dnb cal trim0 trim1 trim2 trim3 offset0 offset1 out vdd 0 ledtrim_core
vout out 0 {vdd/2}

* offset off
xioff0 vdd 0 0 vdd vdd offset0 sky130_fd_sc_hd__inv_4
xioff1 vdd 0 0 vdd vdd offset1 sky130_fd_sc_hd__inv_4

.control
set num_threads=1
save i(vout) v(upb) v(dn)
let failures = 0

* steps of at most 50 ps; Gear integration, because with the trapezoidal rule the current of the
* ideal OUT source rings and read up to 4 uA off for 100 ns after an edge at reltol 1e-5
.options reltol=1e-4 method=gear
tran 10p 1.1u 0 50p
let current = i(vout)

* each branch: its switch edge at the pin, settled current over its last 50 ns on, and the
* last time the current leaves the band of 95 % to 105 % of that
* leakage into OUT with both branches off
meas tran idle avg current from=300n to=400n
let idle_na = idle * 1e9
echo "idle_na = $&idle_na"

let sign_up = 1
let sign_dn = -1
let start_up = 400e-9
let start_dn = 800e-9
let on_up = 2 * half - v(upb)
let on_dn = v(dn)
foreach branch up dn
  let start = start_$branch
  let from = start - 10e-9
  let to = start + 50e-9
  meas tran edge when on_$branch=half rise=1 from=$&from to=$&to
  let finish = start + 200e-9
  let branch = sign_$branch * current
  let begin = finish - 50e-9
  meas tran settled avg branch from=$&begin to=$&finish
  let low = 0.95 * settled
  let high = 1.05 * settled
  let last_low = edge
  let last_high = edge
  meas tran dip min branch from=$&edge to=$&finish
  if dip < low
    meas tran last_low when branch=low cross=last from=$&edge to=$&finish
  end
  meas tran peak max branch from=$&edge to=$&finish
  if peak > high
    meas tran last_high when branch=high cross=last from=$&edge to=$&finish
  end
  let settle_ns = (max(last_low, last_high) - edge) * 1e9
  let edge_plus = edge + 30e-9
  meas tran charge30 integ branch from=$&edge to=$&edge_plus
  let deficit_fc = (settled * 30e-9 - charge30) * 1e15
  let settled_ua = settled * 1e6
  echo "{$branch}_settled_ua = $&settled_ua"
  echo "{$branch}_turn_on_ns = $&settle_ns"
  echo "{$branch}_deficit_fc = $&deficit_fc"
  foreach after 1n 2n 3n 5n 10n
    let at = edge + $after
    meas tran level find branch at=$&at
    let percent = level / settled * 100
    echo "{$branch}_at_{$after}s_pct = $&percent"
  end
end
.endc
.end
