* tt
.param mc_mm_switch=0
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1
.temp 27
.param vdd=1.8
