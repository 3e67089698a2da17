.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt stage a vc
gleak a vc a vc 1m
.ends stage
.subckt rx in out vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1 ; kit inverter
.ends rx
.subckt buf in out vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1 ; kit inverter
.ends buf
.subckt dlyref in out vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1 ; kit inverter
.ends dlyref
.subckt vcdl in out tap vc band0 band1 vdd vss
x1 in a vss vdd sky130_fd_pr__nfet_01v8 w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xs a vc stage
.ends vcdl
.subckt pfd ref fb en up upb dn dnb vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
bdelay out 0 v=v(in)
.ends pfd
.subckt cp up upb dn dnb vc preset ibias vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
vup up 0 pwl(0 0 1n 1.8)
.ends cp
.subckt lf vc vss
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends lf
.subckt bias en ibias vdd vss
r1 ibias vss 10k
.ends bias
.subckt vcmon vc clk low high vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1 ; kit inverter
.ends vcmon
.subckt lockwin ref fb tap early late harm vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1 ; kit inverter
.ends lockwin
.subckt div4 clk out vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1 ; kit inverter
.ends div4
.subckt phgen in ckref ckdata vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1 ; kit inverter
.ends phgen
.subckt drv inref indata ckref ckdata vdd vss
x1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
Egain ckdata 0 indata 0 10
.ends drv
