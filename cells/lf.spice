.subckt lf vc vss

* LOOP CAPACITOR
* Two MIM units of 26.3 x 26.3 um (about 2.8 pF at tt). With the drawn line the model put the
* bandwidth at 1.03 to 2.64 MHz over every corner with two 30 um units; the smaller units raise
* it by 1.3 times, to about 1.3 to 3.4 MHz, inside 0.5 to 5 MHz, so the loop settles in fewer
* reference cycles and the transistor loop runs fit the CI time.
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=2

.ends lf
