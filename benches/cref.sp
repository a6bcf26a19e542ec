Cref sampling against a preset Ccal

.param tref=200n
.param preset=0.25

* Supply
vdd vdd 0 {vdd}

* Logic-like drives, one REF period of PRE and CAL held high
vpre_src pre_src 0 pulse(0 {vdd} 100n 100p 100p {tref - 100p} 10u)
rpre_src pre_src pre_in 50
vcal_src cal_src 0 {vdd}
rcal_src cal_src cal_in 50

* Ccal preset above VHALF
xpre_above pre_in 0 0 vdd vdd pre_above sky130_fd_sc_hd__buf_2
xcal_above cal_in 0 0 vdd vdd cal_above sky130_fd_sc_hd__buf_2
xroute_above out_above vctrl_above vcal_above vref_above vhalf_above cal_above pre_above vdd 0 cal_route
xhalf_above vhalf_above vdd 0 vhalf
xlf_above vctrl_above 0 loop_filter

* Ccal preset below VHALF
xpre_below pre_in 0 0 vdd vdd pre_below sky130_fd_sc_hd__buf_2
xcal_below cal_in 0 0 vdd vdd cal_below sky130_fd_sc_hd__buf_2
xroute_below out_below vctrl_below vcal_below vref_below vhalf_below cal_below pre_below vdd 0 cal_route
xhalf_below vhalf_below vdd 0 vhalf
xlf_below vctrl_below 0 loop_filter

* Comparator input gates until the comparator exists
xcmp_cal_above_1 0 vcal_above 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_cal_above_2 0 vcal_above 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_ref_above_1 0 vref_above 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_ref_above_2 0 vref_above 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_cal_below_1 0 vcal_below 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_cal_below_2 0 vcal_below 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_ref_below_1 0 vref_below 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_ref_below_2 0 vref_below 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Preset the floating capacitors, with OUT left on S1 and S2 alone
.ic v(vcal_above)={vdd / 2 + preset} v(out_above)={vdd / 2 + preset} v(vref_above)={vdd / 2}
.ic v(vcal_below)={vdd / 2 - preset} v(out_below)={vdd / 2 - preset} v(vref_below)={vdd / 2}
.ic v(vctrl_above)={vdd / 2} v(vctrl_below)={vdd / 2} v(xlf_above.vc1)={vdd / 2} v(xlf_below.vc1)={vdd / 2}

.save v(pre_above) v(vhalf_above) v(vcal_above) v(vref_above) v(vhalf_below) v(vcal_below) v(vref_below)
.tran 0.1n 1.2u

* Check the divider before the precharge
.meas tran vhalf_dc find v(vhalf_above) at=90n
.meas tran vhalf_error_pct param='(vhalf_dc - vdd / 2) / (vdd / 2) * 100'

* Check that PRE fell where the strobes assume
.meas tran t_pre_fall when v(pre_above)='vdd / 2' fall=1
.meas tran pre_fall_ns param='t_pre_fall * 1e9'

* Show the VHALF disturbance that Cref follows
.meas tran vhalf_at_sample find v(vhalf_above) at=299n
.meas tran vhalf_moved_mv param='(vhalf_at_sample - vhalf_dc) * 1e3'

* Compare one REF period after the sample, and again at the strobe of a bit
.meas tran above_mv find par('(v(vcal_above) - v(vref_above)) * 1e3') at=500n
.meas tran below_mv find par('(v(vcal_below) - v(vref_below)) * 1e3') at=500n
.meas tran above_strobe_mv find par('(v(vcal_above) - v(vref_above)) * 1e3') at=1100n
.meas tran below_strobe_mv find par('(v(vcal_below) - v(vref_below)) * 1e3') at=1100n
.meas tran vcal_minus_vref_mv param='abs(above_mv) > abs(below_mv) ? above_mv : below_mv'
.meas tran vcal_minus_vref_strobe_mv param='abs(above_strobe_mv) > abs(below_strobe_mv) ? above_strobe_mv : below_strobe_mv'
.meas tran cref_error_mv param='max(abs(vcal_minus_vref_mv), abs(vcal_minus_vref_strobe_mv))'
.end
