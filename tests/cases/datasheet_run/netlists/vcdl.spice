* vcdl, extracted by Magic
.subckt vcdl in out
.ends vcdl
