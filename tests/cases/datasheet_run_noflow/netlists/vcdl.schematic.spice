.subckt vcdl in out
.ends vcdl
