* Ledtrim pump core

.subckt ledtrim_core IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD VSS

* bias, UP and DN branches
xpump IREF UPB DN UP DNB VBP VCP VBN VCN XP XN OUT VDD VSS cp_core

* trim slices
xtrim UPB DN CAL TRIM0 TRIM1 TRIM2 TRIM3 VBP VBN XP XN VDD VSS trim_dac

* control-voltage compensators
xcharge OUT UPB XP VDD VSS comp_charge
xdischarge OUT DN XN VDD VSS comp_discharge

* wire load estimate
cw_out OUT VSS 6f
cw_vbp VBP VSS 5f
cw_vcp VCP VSS 4f
cw_vbn VBN VSS 5f
cw_vcn VCN VSS 4f
cw_xp XP VSS 3f
cw_xn XN VSS 3f
cw_upb UPB VSS 4f
cw_dn DN VSS 4f
cw_up UP VSS 4f
cw_dnb DNB VSS 4f

.ends ledtrim_core
