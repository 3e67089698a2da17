.subckt lf vc vss

* LOOP CAPACITOR
* One MIM unit is 30 x 30 um (3.64 pF for two at tt, model bench's AC deck). Two units centre
* the bandwidth near 1.6 MHz from the pump's 20 uA and the line's d(ln D)/d(vc) of 1.4 to 2.2 per V
* at its lock points. The model bench gives 1.17 to 1.98 MHz at tt over 100 to 200 MHz and 0.95
* to 2.63 MHz over every corner (model, schematic parameters).
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

.ends lf
