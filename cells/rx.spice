* RECEIVER
* Only the rising edge of out is timed. CKIN is attenuated toward vdd and compared with a tap of
* vdd by resistor-loaded NMOS pairs, so the first pair's crossing rests on resistor ratios and the
* later stages see the same steep edge for any CKIN slope. No P/N ratio sets where the reference
* edge is taken.
.subckt rx in out vdd vss

* BIAS
* The tails copy one diode, and a mismatch of the diode moves every stage of one receiver
* together against the other receiver. The diode and the tails are long and wide for that reason.
* Currents and swings below are from a dc operating point at tt with CKIN low (schematic).
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kOhm, 24.5 uA
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT ATTENUATOR
* inp = 0.4 in + 0.6 vdd from five equal units, so the ratio holds over the resistor corners
xra1 in ia1 vss sky130_fd_pr__res_high_po w=0.69 l=5.4 $ unit, about 3 kOhm
xra2 ia1 ia2 vss sky130_fd_pr__res_high_po w=0.69 l=5.4
xra3 ia2 inp vss sky130_fd_pr__res_high_po w=0.69 l=5.4
xra4 inp ia4 vss sky130_fd_pr__res_high_po w=0.69 l=5.4
xra5 ia4 vdd vss sky130_fd_pr__res_high_po w=0.69 l=5.4

* REFERENCE TAP
* 4.29 of 5.29 units of vdd, so the trip sits about 2.7% of vdd above vdd/2. A falling CKIN
* edge then trips early by a time that grows as the edge slows, which cancels the longer lag
* of the linear stages on a slow edge.
xrr1 vdd inm vss sky130_fd_pr__res_high_po w=0.69 l=27 $ unit, about 13 kOhm
xrr2 inm ir2 vss sky130_fd_pr__res_high_po w=0.69 l=27
xrr3 ir2 ir3 vss sky130_fd_pr__res_high_po w=0.69 l=27
xrr4 ir3 ir4 vss sky130_fd_pr__res_high_po w=0.69 l=27
xrr5 ir4 ir5 vss sky130_fd_pr__res_high_po w=0.69 l=27
xrr6 ir5 vss vss sky130_fd_pr__res_high_po w=0.69 l=7 $ trim, 0.29 unit
xcr inm vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ holds the tap against the pair's kickback

* INPUT PAIR
xm1a d1a inp t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b d1b inm t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1t t1 nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 102 uA
xr1a vdd d1a vss sky130_fd_pr__res_high_po w=0.69 l=12 $ about 6 kOhm, 0.62 V swing
xr1b vdd d1b vss sky130_fd_pr__res_high_po w=0.69 l=12

* SECOND PAIR
* A second linear stage steepens the edge, so the mirrored pair sees the same edge for any CKIN slope.
xm2a d2a d1a t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b d2b d1b t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2t t2 nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 104 uA
xr2a vdd d2a vss sky130_fd_pr__res_high_po w=0.69 l=12 $ about 6 kOhm
xr2b vdd d2b vss sky130_fd_pr__res_high_po w=0.69 l=12

* MIRRORED PAIR
* Mirrors turn the second pair's difference into a rail-to-rail swing on c. Its edge is the same
* for any CKIN slope, so the P/N ratios here act on RX and RXR alike.
xm3a da d2b t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b db d2a t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3t t3 nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 154 uA
xmpda da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdb db db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa c da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb e db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne e e vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnc c e vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* OUTPUT
xp2 sq c vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn2 sq c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 out sq vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.89 as=1.89 pd=13.58 ps=13.58 $ four buf inputs and 20 fF of wire
xn3 out sq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rx

* ISOLATION BUFFER
.subckt buf in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on ck_rx
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives up to 30 fF
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends buf

* REFERENCE DELAY
* Only the rising edge of out is timed, so both stages are skewed toward it. That keeps the
* input and n1 light enough for the 38 ps the early terms need at ss 85 C (rx bench, schematic).
.subckt dlyref in out vdd vss
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ untimed edge only
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ sets the delay with xp2
xp2 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pfd and lockwin ref inputs
xn2 out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ untimed edge only
.ends dlyref
