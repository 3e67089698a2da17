* RECEIVER
.subckt rx in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.89 as=1.89 pd=13.58 ps=13.58 ; 3.2x the nfet puts the trip within 50 mV of vdd/2
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 60 ps into four buf inputs and 20 fF of wire
.ends rx

* ISOLATION BUFFER
.subckt buf in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small load on ck_rx
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small load on ck_rx
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; drives up to 30 fF
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives up to 30 fF
.ends buf

* REFERENCE DELAY
* Only the rising edge of out is timed, so both stages are skewed toward it. That keeps the
* input and n1 light enough for the 38 ps the early terms need at ss 85 C (rx bench, schematic).
.subckt dlyref in out vdd vss
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; untimed edge only
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 ; sets the delay with xp2
xp2 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pfd and lockwin ref inputs
xn2 out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; untimed edge only
.ends dlyref
