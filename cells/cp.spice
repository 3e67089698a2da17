.subckt cp up upb dn dnb vc preset vpre ibias vdd vss

* BIAS MIRROR
* Parallel devices carry mult=N beside m=N. The kit scales mismatch by 1/sqrt(l*w*mult)
* and m does not enter it, so m alone would give N devices the mismatch of one.
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns sn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Icp = 2 x ibias
xnr rn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of xns

* PUMP SOURCES
* Wide at L = 1 so the source stays saturated with 0.22*VDD of headroom at the top.
xps sp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vdsat about 0.19 V
xpr rp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xps

* STEERING SWITCHES
xupon vc upb sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop, little channel charge
xupoff vdum up sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xupon
xdnon vc dn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ body effect needs W = 1 to pass Icp at the top
xdnoff vdum dnb sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdnon

* REPLICA BRANCH
xrsp vrep vss rp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-state copy of xupon
xrsn vrep vdd rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-state copy of xdnon

* REPLICA AMPLIFIER
* vp = A*(vrep - vc). A current-mirror OTA is used because the long PMOS here has
* a threshold near 1 V, which leaves a five-transistor OTA no output swing at the
* top of the window. Its loads are short for the same reason.
xa1t a1t ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 x ibias tail
xa1a a1x vrep a1t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, low Vgs at the floor
xa1b a1y vc a1t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1a
xa1lx a1x a1x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1ly a1y a1y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1ox vp a1x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of 1
xa1oy a1z a1y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of 1
xa1nz a1z a1z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lets vp swing low
xa1no vp a1z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of 1

* Miller capacitor across xpr with a nulling resistor near 1/gm of xpr
xcc vp vz sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF
xrz vz vrep vss sky130_fd_pr__res_high_po w=0.69 l=16 $ about 7 kOhm

* DUMP BUFFER
* Holds the steering dump node at vc, so the pump sources see the same drain voltage
* on and off. Output mirrors of 3 let it source or sink a whole Icp with margin.
* The mirrors are long because any offset of vdum from vc moves the pump's source and sink
* nodes at every hand-over, and vc takes that charge. Short mirrors let the offset grow with vc
* and move the zero of detector and pump across the window.
xa2t a2t ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 x ibias tail
xa2a a2x vc a2t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xa1a
xa2b a2y vdum a2t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa2a
xa2lx a2x a2x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long for output resistance, wide for low Vsd(sat) at the top
xa2ly a2y a2y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xa2lx
xa2ox vdum a2x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of 3
xa2oy a2z a2y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of 1
xa2nz a2z a2z vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
xa2no vdum a2z vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of 3
xcd vdum vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, carries one pulse

* PRESET BUFFER
* Unity-gain OTA from the VCMON tap vpre onto vc. While preset is low, the tail switch and
* the three clamps leave it without current and its output devices at Vgs = 0.
* xbox has only about 0.35 V of headroom at the end, so vc settles about 12 mV under vpre
* at tt (cp bench, schematic). That is still above the VCMON top, so high reads set.
xpi presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbt bs ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 x ibias tail
xbe btail preset bs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, small drop
xb1 bx vpre btail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs at 0.8 VDD, gm for the settling
xb2 by vc btail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xb1
xblx bx bx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low Vsd(sat) at the output
xbly by by vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xblx
xbox vc bx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ slews 10 pF at 6 x tail, L = 0.3 for low leakage hot
xboy bz by vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of 1
xbnz bz bz vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink mirror unit
xbno vc bz vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks 6 x, as xbox sources
xbcx bx preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp
xbcy by preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp
xbcz bz presetb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp

.ends cp
