.subckt lf vc vss

* LOOP CAPACITOR
* Two MIM units of 26.3 x 26.3 um, 2.80 pF at tt (model bench's AC deck). With two 30 um units
* the model bench on the extracted line put the bandwidth at 1.03 to 2.64 MHz over every corner
* and both temperatures; these units give 1.34 to 3.38 MHz (model bench, extracted line, CI run
* at 435a9c4), inside 0.5 to 5 MHz, so the loop settles in fewer reference cycles.
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=2

.ends lf
