* ss
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1
.temp 85
.param vdd=1.71 vddio=3.0
