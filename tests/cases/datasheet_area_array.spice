.subckt caps vdd vss
rdamp vdd gate 0.94
xcap vss gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 m=256 mult=256 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends caps

.subckt caps_kit vdd vss
xdamp vdd gate sky130_fd_pr__res_generic_po w=20 l=0.5
xbleed gate mid vss sky130_fd_pr__res_high_po_0p35 l=4
xcap1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6
xcap2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
.ends caps_kit

.subckt caps_mixed vdd vss
xcap1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
xcap2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=4
.ends caps_mixed

.subckt caps_pfet vdd vss
xcap vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=5 m=4
.ends caps_pfet

.subckt caps_mim vdd vss
xcap vss gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 m=4
xmim vdd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=5
.ends caps_mim

.subckt caps_no_length vdd vss
xcap vss gate vss vss sky130_fd_pr__nfet_01v8 w=6 m=4
.ends caps_no_length

.subckt caps_empty vdd vss
rdamp vdd gate 0.94
.ends caps_empty

.subckt chip vdd vss
xcore vdd vss caps
xdrivers vdd vss caps
xkit vdd vss caps_kit
.ends chip
