.subckt lf vc vss

* LOOP CAPACITOR
* Two 26.3 um units (2.80 pF at tt, model bench's AC deck, schematic) put the loop bandwidth
* at 1.28 to 3.36 MHz over every corner and both temperatures (model bench, extracted line),
* inside 0.5 to 5 MHz and high enough that the loop settles in few reference cycles.
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=2

.ends lf
