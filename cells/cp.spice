.subckt cp up upb dn dnb vc preset ibias vdd vss

* BIAS MIRROR
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes ibias
xns sn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; Icp = 2 x ibias
xnr rn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica of xns

* PUMP SOURCES
* Wide at L = 1 so the source stays saturated with 0.22*VDD of headroom at the top.
xps sp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Vdsat about 0.19 V
xpr rp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica of xps

* STEERING SWITCHES
xupon vc upb sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 mV drop, little channel charge
xupoff vdum up sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xupon
xdnon vc dn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; body effect needs W = 1 to pass Icp at the top
xdnoff vdum dnb sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xdnon

* REPLICA BRANCH
xrsp vrep vss rp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on-state copy of xupon
xrsn vrep vdd rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on-state copy of xdnon

* REPLICA AMPLIFIER
* vp = A*(vrep - vc). A current-mirror OTA is used because the long PMOS here has
* a threshold near 1 V, which leaves a five-transistor OTA no output swing at the
* top of the window. Its loads are short for the same reason.
xa1t a1t ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 x ibias tail
xa1a a1x vrep a1t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion, low Vgs at the floor
xa1b a1y vc a1t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xa1a
xa1lx a1x a1x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short for low Vsg
xa1ly a1y a1y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short for low Vsg
xa1ox vp a1x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of 1
xa1oy a1z a1y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of 1
xa1nz a1z a1z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lets vp swing low
xa1no vp a1z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of 1

* Miller capacitor across xpr with a nulling resistor near 1/gm of xpr
xcc vp vz sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; about 0.45 pF
xrz vz vrep vss sky130_fd_pr__res_high_po w=0.69 l=16 ; about 7 kOhm

* DUMP BUFFER
* Holds the steering dump node at vc, so the pump sources see the same drain voltage
* on and off. Output mirrors of 3 let it source or sink a whole Icp with margin.
xa2t a2t ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 x ibias tail
xa2a a2x vc a2t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xa1a
xa2b a2y vdum a2t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xa2a
xa2lx a2x a2x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short for low Vsg
xa2ly a2y a2y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short for low Vsg
xa2ox vdum a2x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of 3
xa2oy a2z a2y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of 1
xa2nz a2z a2z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xa1nz
xa2no vdum a2z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of 3
xcd vdum vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF, carries one pulse

* PRESET
xpi presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; drives the wide xpre gate
xni presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives the wide xpre gate
xpre vc presetb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; top in 10 ns, long for low leakage hot

.ends cp
