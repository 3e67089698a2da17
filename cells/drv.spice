* SWITCH DRIVER
.subckt drv inref indata ckref ckdata vdd vss
xref inref ckref vdd vss drv_chain
xdata indata ckdata vdd vss drv_chain
.ends drv

* TAPERED CHAIN
* Four stages, non-inverting, tapered about 4x into 0.5 pF of switch gates and the route.
* The chain leans toward a fast output fall, which is the sampling edge.
.subckt drv_chain in out vdd vss
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ n1 rise leads the output fall
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on phgen
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ balanced stage
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ n2 fall leads the output fall
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n3 rise leads the output fall
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps the output rise within the guard
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=7 mult=7 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output rise near the rail, sets the non-overlap
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 8 V/ns or better at the far end, ss (drv bench, schematic)
.ends drv_chain
