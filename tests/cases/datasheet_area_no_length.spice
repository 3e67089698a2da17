.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.0 um2 of gate
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1
+ m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inv

.subckt tank a vss params: len=10
xc a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=5 m=2
xr a b vss sky130_fd_pr__res_high_po w=0.5 l={len} $ 5 um2 at the default length
xf b vss vss vdd vdd q sky130_fd_sc_hd__inv_1
cw a vss 20f
rw a c 14
.ends tank

.subckt top a y vdd vss
xi1 a y vdd vss inv
xi2 a y vdd vss inv m=2
xt a vss tank len=20
.ends top
