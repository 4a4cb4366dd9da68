* tt sample 1
.param MC_MM_SWITCH=1
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
