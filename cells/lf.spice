.subckt lf vc vss

* LOOP CAPACITOR
* One MIM unit is 30 x 30 um (about 1.8 pF). Three units put the per-cycle gain near 0.03 at
* ss, 200 MHz, where the line is flattest (loop bench, schematic). The loop still moves 3.3 ps
* over the last 20 of 160 cycles there, against the 3 ps settling rule.
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

.ends lf
