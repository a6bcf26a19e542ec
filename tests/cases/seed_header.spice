* tt sample 17
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=17 
.temp 27
.param vdd=1.8
