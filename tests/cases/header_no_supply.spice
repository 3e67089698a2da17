* tt
.include /pdk/nokit/libs.tech/combined/corners/tt.spice
.temp 27
.param vddio=1.8
