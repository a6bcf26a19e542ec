* Ledtrim pump core

.subckt ledtrim_core IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 OUT VDD VSS

* bias, UP and DN branches
xpump IREF UPB DN UP DNB VBP VCP VBN VCN XP XN XPD SN OUT VDD VSS cp_core

* trim slices, steered between XP and the UP copy
xtrim UPB UP CAL TRIM0 TRIM1 TRIM2 TRIM3 VBP XP XPD VDD VSS trim_dac

* control-voltage compensators
xcharge OUT UPB XP VCN VDD VSS comp_charge
xdischarge OUT DN XN VDD VSS comp_discharge

* offset slices, conducting with DN once CAL is low
xoffset OUT VBN SN CAL OFFSET0 OFFSET1 VDD VSS offset_dac

* wire load estimate
cw_out OUT VSS 6f
cw_vbp VBP VSS 5f
cw_vcp VCP VSS 4f
cw_vbn VBN VSS 5f
cw_vcn VCN VSS 4f
cw_xp XP VSS 3f
cw_xn XN VSS 3f
cw_xpd XPD VSS 3f
cw_upb UPB VSS 4f
cw_dn DN VSS 4f
cw_up UP VSS 4f
cw_dnb DNB VSS 4f
cw_offset0 OFFSET0 VSS 4f
cw_offset1 OFFSET1 VSS 4f

.ends ledtrim_core
