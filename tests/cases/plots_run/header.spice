* ss vdd=0.55
.param MC_MM_SWITCH=0
.option seed=1 klu bypass=1 gmin=1e-15
.temp 0
.param vdd=0.55
