* Ledtrim analog top level

.subckt ledtrim_analog IREF REF DIV CAL PRE PUMP STROBE PFD_EN TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 CMP VCTRL VDD VSS

* phase detector and pump core
xpfd REF DIV PFD_EN PUMP UP UPB DN DNB VDD VSS pfd
xcore IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 OUT VDD VSS ledtrim_core

* calibration path
xroute OUT VCTRL VCAL VREF VHALF CAL PRE VDD VSS cal_route
xvhalf VHALF VDD VSS vhalf
xcmp VCAL VREF STROBE CMP VDD VSS comparator

* loop filter
xlf VCTRL VSS loop_filter

* wire load estimate, 0.2 fF/um of metal 2 over the planned distances
cw_upb UPB VSS 8f
cw_up UP VSS 8f
cw_dn DN VSS 8f
cw_dnb DNB VSS 8f
cw_out OUT VSS 10f
cw_vcal VCAL VSS 6f
cw_vref VREF VSS 6f
cw_vhalf VHALF VSS 10f
cw_vctrl VCTRL VSS 20f
cw_strobe STROBE VSS 10f
cw_cmp CMP VSS 10f
cw_cal CAL VSS 20f
cw_pre PRE VSS 10f
cw_pump PUMP VSS 10f
cw_pfd_en PFD_EN VSS 10f
cw_ref REF VSS 10f
cw_div DIV VSS 10f
cw_offset0 OFFSET0 VSS 10f
cw_offset1 OFFSET1 VSS 10f

.ends ledtrim_analog
