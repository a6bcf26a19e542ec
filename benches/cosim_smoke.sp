Calibration logic through d_cosim

.param tref=200n
.param trelease=550n

* Supply
vdd vdd 0 {vdd}

* REF through a kit clock buffer
vref_src ref_src 0 pulse(0 {vdd} 100n 100p 100p 99.9n {tref})
rref_src ref_src ref_in 50
xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* Reset release between REF edges
vrstn_src rstn_src 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrstn_src rstn_src rstn 1k
crstn rstn 0 5f

* Comparator answers of a pump whose nearest code is 12: VCAL falls for bits 3 and 2 and rises for bits 1 and 0
vcmp_src cmp_src 0 pwl(0 0 4.52u 0 4.5201u {vdd})
rcmp_src cmp_src cmp 1k
ccmp cmp 0 5f

* Logic under d_cosim
* Delays of 10 ps let a rejected timestep at the slow corner ask Icarus for an earlier time, which it
* refuses (time reversal), so the bridges take 50 ps and the logic 100 ps.
.model to_logic adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p)
.model from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)
.model calibration d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/ledtrim_cal_cosim.vvp"] delay=100p)
ain [cmp rstn ref] [d_cmp d_rstn d_ref] to_logic
acal [d_cmp d_rstn d_ref] [d_done d_trim3 d_trim2 d_trim1 d_trim0 d_pfd_en d_strobe d_pump d_pre d_cal] calibration
aout [d_done d_trim3 d_trim2 d_trim1 d_trim0 d_pfd_en d_strobe d_pump d_pre d_cal]
+ [l_done l_trim3 l_trim2 l_trim1 l_trim0 l_pfd_en l_strobe l_pump l_pre l_cal] from_logic

* Kit buffers, each into a stand-in load of 50 fF
xbdone l_done 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xbtrim3 l_trim3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbtrim2 l_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbtrim1 l_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbtrim0 l_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbpfd_en l_pfd_en 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2
xbstrobe l_strobe 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbpump l_pump 0 0 vdd vdd pump sky130_fd_sc_hd__buf_2
xbpre l_pre 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xbcal l_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
cdone done 0 50f
ctrim3 trim3 0 50f
ctrim2 trim2 0 50f
ctrim1 trim1 0 50f
ctrim0 trim0 0 50f
cpfd_en pfd_en 0 50f
cstrobe strobe 0 50f
cpump pump 0 50f
cpre pre 0 50f
ccal cal 0 50f

* Find the reset release, DONE, the first REF edge and each bit's PUMP and PRE edges
.meas tran t_release when v(rstn)='vdd / 2' rise=1
.meas tran t_done when v(done)='vdd / 2' rise=1
.meas tran t_ref_rise when v(ref)='vdd / 2' rise=1
.meas tran t_pump_rise when v(pump)='vdd / 2' rise=1
.meas tran t_pump_fall when v(pump)='vdd / 2' fall=1
.meas tran t_strobe when v(strobe)='vdd / 2' rise=1
.meas tran t_pre_fall when v(pre)='vdd / 2' fall=1
.meas tran t_pump_rise2 when v(pump)='vdd / 2' rise=2
.meas tran t_pump_rise3 when v(pump)='vdd / 2' rise=3
.meas tran t_pump_rise4 when v(pump)='vdd / 2' rise=4
.meas tran t_pre_fall2 when v(pre)='vdd / 2' fall=2
.meas tran t_pre_fall3 when v(pre)='vdd / 2' fall=3
.meas tran t_pre_fall4 when v(pre)='vdd / 2' fall=4

* Count REF rising edges from the release to DONE
.meas tran done_cycles param='floor((t_done - t_release) / tref) + 1'

* Read the code and the held state after DONE
.meas tran v_trim3 find v(trim3) at=6.3u
.meas tran v_trim2 find v(trim2) at=6.3u
.meas tran v_trim1 find v(trim1) at=6.3u
.meas tran v_trim0 find v(trim0) at=6.3u
.meas tran v_cal find v(cal) at=6.3u
.meas tran v_pre find v(pre) at=6.3u
.meas tran v_pfd_en find v(pfd_en) at=6.3u
.meas tran final_code param='(v_trim3 > vdd / 2 ? 8 : 0) + (v_trim2 > vdd / 2 ? 4 : 0) + (v_trim1 > vdd / 2 ? 2 : 0) + (v_trim0 > vdd / 2 ? 1 : 0)'
.meas tran held_state param='(v_cal < vdd / 2) && (v_pre > vdd / 2) && (v_pfd_en > vdd / 2) ? 1 : 0'

* Time PUMP and PRE against the falling REF edges
.meas tran pump_width_ns param='(t_pump_fall - t_pump_rise) * 1e9'
.meas tran pump_lag param='t_pump_rise - 100n - tref / 2'
.meas tran pump_lag_ns param='(pump_lag - tref * floor(pump_lag / tref)) * 1e9'
.meas tran strobe_after_pump_ns param='(t_strobe - t_pump_fall) * 1e9'
.meas tran pre_lag param='t_pre_fall - 100n - tref / 2'
.meas tran pre_lag_ns param='(pre_lag - tref * floor(pre_lag / tref)) * 1e9'

* PRE and PUMP skew over the four bits, and the least time from PRE falling to the next REF rise
.meas tran pre_pump_skew_ns param='max(max(abs(t_pump_rise - t_pre_fall), abs(t_pump_rise2 - t_pre_fall2)), max(abs(t_pump_rise3 - t_pre_fall3), abs(t_pump_rise4 - t_pre_fall4))) * 1e9'
.meas tran pre_lead1 param='t_ref_rise + tref * ceil((t_pre_fall - t_ref_rise) / tref) - t_pre_fall'
.meas tran pre_lead2 param='t_ref_rise + tref * ceil((t_pre_fall2 - t_ref_rise) / tref) - t_pre_fall2'
.meas tran pre_lead3 param='t_ref_rise + tref * ceil((t_pre_fall3 - t_ref_rise) / tref) - t_pre_fall3'
.meas tran pre_lead4 param='t_ref_rise + tref * ceil((t_pre_fall4 - t_ref_rise) / tref) - t_pre_fall4'
.meas tran pre_lead_ns param='min(min(pre_lead1, pre_lead2), min(pre_lead3, pre_lead4)) * 1e9'

.save v(ref) v(rstn) v(done) v(trim3) v(trim2) v(trim1) v(trim0) v(pfd_en) v(strobe) v(pump) v(pre) v(cal)
.tran 0.1n 6.4u
.end
