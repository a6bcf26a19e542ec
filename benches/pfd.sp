PFD testbench
.param tref=20n tdiv=20n aclk={vdd} ahold=0 en={vdd} pump=0
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* clocks through kit buffers
vref refs 0 pulse(0 {vdd} {tref} 100p 100p 99.9n 200n)
rref refs refa 100
xbref refa 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
vdiv divs divh pulse(0 {aclk} {tdiv} 100p 100p 99.9n 200n)
vhold divh 0 pwl(0 0 50n 0 50.1n {ahold} 90n {ahold} 90.1n 0 150n 0 150.1n {ahold} 470n {ahold} 470.1n 0 700n 0 700.1n {ahold})
rdiv divs diva 100
xbdiv diva 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_2

* control inputs from logic buffers
ven ens 0 pwl(0 0 5n 0 5.1n {en})
xben ens 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2
vpump pumps 0 pwl(0 0 10n 0 10.1n {pump})
xbpump pumps 0 0 vdd vdd pump sky130_fd_sc_hd__buf_2

xdut ref div pfd_en pump up upb dn dnb vdd 0 pfd

* pump switch gates as loads
xlupb vdd upb vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=0.5 nf=4 ad=2.61 as=3.48 pd=20.3 ps=26.9
xlup vdd up vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=1.74 as=2.32 pd=14.3 ps=19.0
xldn 0 dn 0 0 sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=4 ad=2.61 as=3.48 pd=20.3 ps=26.9
xldnb 0 dnb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4 ad=1.74 as=2.32 pd=14.3 ps=19.0

.control
set num_threads=1

* zero phase: reset pulse and edge skew
tran 1p 120n 0 5p
meas tran upb_f when v(upb)=half fall=1
meas tran upb_r when v(upb)=half rise=1
meas tran dn_r when v(dn)=half rise=1
meas tran dn_f when v(dn)=half fall=1
meas tran up_r when v(up)=half rise=1
meas tran dnb_f when v(dnb)=half fall=1
let reset = upb_r - upb_f
let reset_dn = dn_f - dn_r
let reset_ns = reset * 1e9
let skew_ps = (dn_r - upb_f) * 1e12
let skew_end_ps = (dn_f - upb_r) * 1e12
let skew_comp_ps = (dnb_f - up_r) * 1e12
let skew_up_copy_ps = (up_r - upb_f) * 1e12
let skew_dn_copy_ps = (dnb_f - dn_r) * 1e12
let on_time_ns = reset * 1e9
if reset_dn > reset
  let on_time_ns = reset_dn * 1e9
end
echo "reset_ns = $&reset_ns"
echo "skew_ps = $&skew_ps"
echo "skew_end_ps = $&skew_end_ps"
echo "skew_comp_ps = $&skew_comp_ps"
echo "skew_up_copy_ps = $&skew_up_copy_ps"
echo "skew_dn_copy_ps = $&skew_dn_copy_ps"
echo "on_time_ns = $&on_time_ns"
set zero = $&reset
set zero_dn = $&reset_dn
let net0 = reset - reset_dn
set net0 = $&net0
set hv = $&half
let full = 2 * half
set vfull = $&full
* The lead runs end 10 ns after their last edge: REF at 20 ns, a lead of up to 5 ns, then the longer on-time.
* Their steps of up to 10 ps moved the printed widths at tt by at most 0.4 ps against 5 ps, for an eighth less time.
let lead_stop = 35e-9 + on_time_ns * 1e-9
set lead_stop = $&lead_stop

* REF leading: extra UP width over the reset pulse
foreach lead 20p 200p 2n 5n
  let edge = 20e-9 + $lead
  alterparam tdiv = $&edge
  reset
  tran 1p $lead_stop 0 10p
  meas tran upb_f when v(upb)=$hv fall=1
  meas tran upb_r when v(upb)=$hv rise=1
  meas tran dn_r when v(dn)=$hv rise=1
  meas tran dn_f when v(dn)=$hv fall=1
  let extra_ns = (upb_r - upb_f - $zero) * 1e9
  let dn_ns = (dn_f - dn_r - $zero_dn) * 1e9
  echo "up_width_{$lead}s_ns = $&extra_ns"
  echo "dn_stray_{$lead}s_ns = $&dn_ns"
  let net_ps = ((upb_r - upb_f) - (dn_f - dn_r) - $net0) * 1e12
  echo "net_up_{$lead}s_ps = $&net_ps"
end
alterparam tdiv = 20n

* DIV leading: extra DN width
foreach lead 20p 200p 2n 5n
  let edge = 20e-9 + $lead
  alterparam tref = $&edge
  reset
  tran 1p $lead_stop 0 10p
  meas tran upb_f when v(upb)=$hv fall=1
  meas tran upb_r when v(upb)=$hv rise=1
  meas tran dn_r when v(dn)=$hv rise=1
  meas tran dn_f when v(dn)=$hv fall=1
  let extra_ns = (dn_f - dn_r - $zero_dn) * 1e9
  let up_ns = (upb_r - upb_f - $zero) * 1e9
  echo "dn_width_{$lead}s_ns = $&extra_ns"
  echo "up_stray_{$lead}s_ns = $&up_ns"
  let net_ps = ((dn_f - dn_r) - (upb_r - upb_f) + $net0) * 1e12
  echo "net_dn_{$lead}s_ps = $&net_ps"
end
alterparam tref = 20n

* forced pulses: PFD_EN low, PUMP high, one whole REF high phase
alterparam en = 0
alterparam pump = $vfull
reset
tran 1p 130n 0 5p
meas tran upb_f when v(upb)=$hv fall=1
meas tran upb_r when v(upb)=$hv rise=1
meas tran dn_r when v(dn)=$hv rise=1
meas tran dn_f when v(dn)=$hv fall=1
let force_width_ns = (upb_r - upb_f) * 1e9
let force_mismatch_ps = ((dn_f - dn_r) - (upb_r - upb_f)) * 1e12
let force_skew_ps = (dn_r - upb_f) * 1e12
echo "force_width_ns = $&force_width_ns"
echo "force_mismatch_ps = $&force_mismatch_ps"
echo "force_skew_ps = $&force_skew_ps"
alterparam en = $vfull
alterparam pump = 0

* DIV held high: set state, reset state, then UP set through a low REF phase
* DIV returns 90 ns after the first REF edge, once the reset of the first pair has released,
* and the reset state is read from 85 ns after the REF edge at 260 ns, past the longest reset pulse
alterparam aclk = 0
alterparam ahold = $vfull
alterparam tref = 60n
reset
tran 10p 720n 0 200p
meas tran dn_set_min min v(dn) from=155n to=255n
meas tran up_set_max max v(up) from=155n to=255n
meas tran dn_reset_max max v(dn) from=345n to=455n
meas tran up_reset_max max v(up) from=345n to=455n
meas tran up_held_min min v(up) from=470n to=695n
meas tran dn_held_max max v(dn) from=470n to=695n
meas tran dn_last when v(dn)=$hv rise=1 from=695n
meas tran a_dn_max max v(xdut.a_dn) from=345n to=455n
let hold_ok = (dn_set_min gt 0.9 * $vfull) and (up_set_max lt 0.1 * $vfull) and (dn_reset_max lt 0.1 * $vfull) and (up_reset_max lt 0.1 * $vfull) and (up_held_min gt 0.9 * $vfull) and (dn_held_max lt 0.1 * $vfull) and (dn_last gt 0)
echo "hold_ok = $&hold_ok"
echo "hold_a_dn_max_v = $&a_dn_max"
.endc
.end
