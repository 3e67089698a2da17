.subckt decap vdd vss

* MOS CAPACITOR ARRAY
* The drivers and the line take about 2.2 pC from the supply at each of the two clock edges of
* a period (loop bench at tt, ideal supply). 61 pF hold the dip of one such edge to about 36 mV, 2% of the supply, before the
* package inductance catches up. Thin-oxide nfets in inversion give 7.9 fF/um2 against 2 fF/um2
* for MIM, so the array takes 7,680 um2 of gate, about 10,000 um2 drawn with its contacts and
* guard ring. More is not better here, because twice the array moves the package resonance from
* about 460 to 320 MHz and raises the period-2 jitter at ff (loop bench, extracted line).
rchannel vdd gate 0.94 $ channel resistance, 2.9 kOhm/12 a finger at tt, which the quasi-static model leaves out
xcap vss gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 m=256 mult=256 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.237 pF a finger at tt

.ends decap
