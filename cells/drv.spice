* SWITCH DRIVER
.subckt drv inref indata ckref ckdata vdd vss
xref inref ckref vdd vss drvchain
xdata indata ckdata vdd vss drvchain
.ends drv

* Four stages taper about 4x into 0.5 pF and the route.
.subckt drvchain in out vdd vss
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; stages skewed toward the output fall
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sets the far-end fall rate
.ends drvchain
