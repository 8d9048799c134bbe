* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 klu bypass=1 gmin=1e-15
.temp 25
.param vdd=0.55
