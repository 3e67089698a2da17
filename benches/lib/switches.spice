* SAMPLE-AND-HOLD SWITCH LOAD
.subckt swload g vcm vss
xsw vcm g vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 m=58 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends swload
