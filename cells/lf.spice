.subckt lf vc vss

* LOOP CAPACITOR
* One MIM unit is 30 x 30 um (about 1.8 pF). The loop gain is set by the count m.
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

.ends lf
