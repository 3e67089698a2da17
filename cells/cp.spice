.subckt cp up upb dn dnb vc preset ibias vdd vss

* BIAS MIRROR
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes ibias
xns sn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; Icp = 2 x ibias
xnr rn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica of xns

* PUMP SOURCES
* Wide at L = 1 so the PMOS source stays saturated with 0.22*VDD of headroom at the top of the window.
xps sp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr rp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica of xps

* STEERING SWITCHES
xupon vc upb sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupoff vdum up sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnon vc dn sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdnoff vdum dnb sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* REPLICA BRANCH
xrsp vrep vss rp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on-state copy of xupon
xrsn vrep vdd rn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; on-state copy of xdnon

* REPLICA AMPLIFIER
* vp = A*(vrep - vc). The Miller capacitor across xpr makes vp the dominant pole.
xa1t a1t ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1a a1d vrep a1t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1b vp vc a1t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1l a1d a1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1m vp a1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc vp vrep sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; about 0.45 pF

* DUMP BUFFER
* Holds the steering dump node at vc, so the pump sources see the same drain voltage on and off.
xa2t a2t ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2a a2d vc a2t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2b vdum vdum a2t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2l a2d a2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2m vdum a2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd vdum vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF, carries one pulse

* PRESET
xpi presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre vc presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 pF to the top in a few ns

.ends cp
