.subckt decap vdd vss

* MOS CAPACITOR ARRAY
* The drivers and the line take about 2.2 pC from the supply at each of the two clock edges of
* a period (loop bench at tt, ideal supply). 61 pF hold the dip of one such edge to about 36 mV, 2% of the supply, before the
* package inductance catches up. Thin-oxide nfets in inversion give 7.9 fF/um2 against 2 fF/um2
* for MIM, so the array takes 7,680 um2 of gate, about 9,400 um2 with its contacts and guard ring
* by the datasheet's array estimate. More is not better here, because twice the array moves the package resonance from
* about 460 to 320 MHz and raises the period-2 jitter at ff (loop bench, extracted line).

* DAMPING
* The package's 2 nH and 1.4 ohm a rail pair resonate with the 61 pF near 456 MHz, at a Q of
* about 2.4 with only the channel's 0.94 ohm in series. We aim at Q = 1, a loop resistance of
* sqrt(L/C) = 5.7 ohm, so about 4.3 ohm in the cell. Beyond that the impedance peak hardly
* falls, while every edge's dip grows by i*R.
* The series resistance is xdamp's body, the array's own channel (about 0.94 ohm, 2.9 kOhm/12
* a finger at tt) and xdamp's head contacts (about 0.8 ohm, two rows of licon across 64 um).
* The kit's nfet model is quasi-static without gate resistance and its poly model has no
* contacts, so the deck sees the body alone (Q = 1.2) and silicon about 5.1 ohm (Q = 0.9).
xdamp vdd gate sky130_fd_pr__res_generic_po w=64 l=4.5 $ 3.38 ohm at tt (ngspice operating point of the cell alone)
xcap vss gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 m=256 mult=256 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.237 pF a finger at tt

.ends decap
