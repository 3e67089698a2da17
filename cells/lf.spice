.subckt lf vc vss

* LOOP CAPACITOR
* One MIM unit is 30 x 30 um (about 1.8 pF at tt). Two units put the bandwidth near 1.6 MHz at
* tt over 100 to 200 MHz, from the pump's 20 uA and the line's d(ln D)/d(vc) of 1.4 to 2.2 per V
* at its lock points (line tables, schematic).
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

.ends lf
