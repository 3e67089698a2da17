* RECEIVER
* Only the rising edge of out is timed. The first stage is low-Vt and skewed so that a slow CKIN edge
* trips it early by about what its own lag adds, and the later stages square the edge before the load.
* The skew moves with temperature (slow edges come out late when cold), so it is centred on ss and ff
* at -20 and 85 C (rx bench, schematic).
.subckt rx in out vdd vss
xp1 sense in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low-Vt keeps gain at vdd/2 at ss, -20 C
xn1 sense in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with xp1 sets the trip above vdd/2
xp2 square sense vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ untimed edge only
xn2 square sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ light load on sense
xp3 out square vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.89 as=1.89 pd=13.58 ps=13.58 $ four buf inputs and 20 fF of wire
xn3 out square vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
