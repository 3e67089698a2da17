.subckt vcdl_stage in s tapo vp vn g1 g2 g3 vdd vss

* STARVED INVERTER
xmps pt vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ pull-up starving at 2.5 times the replica current, which makes up for the plates' bypasses in band 0; L twice the low-Vt minimum
xmpi s in pt vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ core pull-up, wide so the starving device sets the current up to the window top
xmni s in nb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core pull-down, wide for the same reason
xmns nb vn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pull-down starving at 2.5 times the diode current, matching the pull-up

* BAND CAPACITORS
* The capacitors are switched at their bottom plates. A switched-off plate is tied to the stage
* node by its bypass, so it follows the stage's swing at the coupling ratio and never goes below
* vss, which keeps the switch's junction reverse-biased. A floating plate charged through that
* junction on every falling edge and drifted the delay over about a hundred cycles.
xca s a sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ band 1 group, floor delay 1.18 to 1.36 times band 0's (line bench, extracted line)
xmsa a g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch Ron*C under a tenth of the stage delay
xmka a g1 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bypass, smallest device, it only carries the plate's parasitic charge
xcb s b sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ band 2 group, 1.36 to 1.53 times band 1's (line bench, extracted line)
xmsb b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch Ron*C under a tenth of the stage delay
xmkb b g2 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bypass
xcc s c sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ band 3 group, 12.1 ns of path at ff, 85 C, with at least 48% band overlap (line bench, extracted line)
xmsc c g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch Ron*C under a tenth of the stage delay
xmkc c g3 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bypass

* TAP INVERTER
* Drawn on every stage for equal load. Only stage 4's output is used.
xmtn tapo s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp tapo s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vcdl_stage

.subckt vcdl in out tap vc band0 band1 vdd vss

* REPLICA BIAS
* Both starving gates follow one replica branch, so the stage current is a copy of
* the replica current (vc branch plus bleed) at every vc in the window.
xmrn vp vc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ vc branch of the replica, long L for low flicker noise
* The bleed is driven from vn, so vp's rise with the supply does not reach its current.
* This closes a positive loop through the mirror, with a gain near 0.2 at the floor (ss, -20 C).
xmrb vp vn rb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed, low Vt for headroom over xrrb (line bench, extracted line)
xrrb rb vss vss sky130_fd_pr__res_high_po w=0.35 l=36 $ about 35 kOhm with 0.28 to 0.52 V across it from the vc floor to the top at tt, -20 to 85 C (dc operating points, schematic)
xmrp vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ low-Vt diode keeps vp high enough for xmrn to stay saturated at the window top
xmmp vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.7 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ copies the replica current into the NMOS diode
xmmn vn vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the pull-down starving gates
xcvp vp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds vp against switching kicks, kept small so vp follows a vc step within a few ns
xcvn vn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds vn against switching kicks

* BAND DECODE
* Gray code in (band1 band0: 00, 01, 11, 10), thermometer out: g1 from band 1 up,
* g2 from band 2 up, g3 in band 3. A step to the next band moves one line.
xdec1 band0 band1 vss vss vdd vdd g1 sky130_fd_sc_hd__or2_1
xdec2 band1 vss vss vdd vdd g2 sky130_fd_sc_hd__buf_1
xdec3 band0 band1 vss vss vdd vdd g3 sky130_fd_sc_hd__and2b_1

* STAGES
* Each stage is the drawn stage cell. Stage 4's tap inverter drives the tap buffer, and
* the others' drive nothing, so every stage carries the same load.
xs1 in s1 dum1 vp vn g1 g2 g3 vdd vss vcdl_stage
xs2 s1 s2 dum2 vp vn g1 g2 g3 vdd vss vcdl_stage
xs3 s2 s3 dum3 vp vn g1 g2 g3 vdd vss vcdl_stage
xs4 s3 s4 tapn vp vn g1 g2 g3 vdd vss vcdl_stage
xs5 s4 s5 dum5 vp vn g1 g2 g3 vdd vss vcdl_stage
xs6 s5 s6 dum6 vp vn g1 g2 g3 vdd vss vcdl_stage
xs7 s6 s7 dum7 vp vn g1 g2 g3 vdd vss vcdl_stage
xs8 s7 s8 dum8 vp vn g1 g2 g3 vdd vss vcdl_stage
xs9 s8 s9 dum9 vp vn g1 g2 g3 vdd vss vcdl_stage
xs10 s9 s10 dum10 vp vn g1 g2 g3 vdd vss vcdl_stage

* TAP BUFFER
xmtbn tap tapn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the LOCKWIN flip-flop D input
xmtbp tap tapn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT BUFFER
xmo1n ob s10 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmo1p ob s10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmo2n out ob vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vcdl
