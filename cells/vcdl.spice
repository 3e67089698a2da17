.subckt vcdl in out tap vc band0 band1 vdd vss

* REPLICA BIAS
* Both starving gates follow one replica branch, so the stage current is a copy of
* the replica current (vc branch plus bleed) at every vc in the window.
xmrn vp vc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ vc branch of the replica, long L for low flicker noise
* The bleed is driven from vn, so vp's rise with the supply does not reach its current.
* This closes a positive loop through the mirror, with a gain near 0.2 at the floor (ss, -20 C).
xmrb vp vn rb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed, low Vt for headroom over xrrb (line bench, extracted line)
xrrb rb vss vss sky130_fd_pr__res_high_po w=0.35 l=36 $ about 35 kOhm with about 0.3 V across it (dc check of the bias, schematic)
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
* The band capacitors are switched at their bottom plates. An open switch leaves
* the plate floating, and its first falling edge after the switch opens is slow
* because the plate clamps through the switch junction.
xmps1 pt1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ pull-up starving at twice the replica current, L twice the low-Vt minimum
xmpi1 s1 in pt1 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ core pull-up, wide so the starving device sets the current up to the window top
xmni1 s1 in nb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ core pull-down, wide for the same reason
xmns1 nb1 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down starving at twice the diode current, matching the pull-up
xca1 s1 a1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ band 1 group, floor delay 1.3 to 1.5 times band 0's (line bench, extracted line)
xmsa1 a1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch Ron*C under a tenth of the stage delay
xcb1 s1 b1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ band 2 group, 1.5 to 1.7 times band 1's (line bench, extracted line)
xmsb1 b1 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch Ron*C under a tenth of the stage delay
xcc1 s1 c1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ band 3 group, 15.4 ns of path at ff, 85 C, with at least 38% band overlap (line bench, extracted line)
xmsc1 c1 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch Ron*C under a tenth of the stage delay
xmtn1 dum1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tap inverter input, repeated on every stage for equal load
xmtp1 dum1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap inverter input, repeated on every stage for equal load

xmps2 pt2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmpi2 s2 s1 pt2 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni2 s2 s1 nb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns2 nb2 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca2 s2 a2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmsa2 a2 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb2 s2 b2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmsb2 b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc2 s2 c2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xmsc2 c2 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmtn2 dum2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp2 dum2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xmps3 pt3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmpi3 s3 s2 pt3 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni3 s3 s2 nb3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns3 nb3 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca3 s3 a3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmsa3 a3 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb3 s3 b3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmsb3 b3 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc3 s3 c3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xmsc3 c3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmtn3 dum3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp3 dum3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xmps4 pt4 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmpi4 s4 s3 pt4 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni4 s4 s3 nb4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns4 nb4 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca4 s4 a4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmsa4 a4 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb4 s4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmsb4 b4 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc4 s4 c4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xmsc4 c4 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmtn4 tapn s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp4 tapn s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xmps5 pt5 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmpi5 s5 s4 pt5 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni5 s5 s4 nb5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns5 nb5 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca5 s5 a5 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmsa5 a5 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb5 s5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmsb5 b5 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc5 s5 c5 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xmsc5 c5 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmtn5 dum5 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp5 dum5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xmps6 pt6 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmpi6 s6 s5 pt6 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni6 s6 s5 nb6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns6 nb6 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca6 s6 a6 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmsa6 a6 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb6 s6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmsb6 b6 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc6 s6 c6 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xmsc6 c6 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmtn6 dum6 s6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp6 dum6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xmps7 pt7 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmpi7 s7 s6 pt7 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni7 s7 s6 nb7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns7 nb7 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca7 s7 a7 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmsa7 a7 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb7 s7 b7 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmsb7 b7 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc7 s7 c7 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xmsc7 c7 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmtn7 dum7 s7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp7 dum7 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xmps8 pt8 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmpi8 s8 s7 pt8 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni8 s8 s7 nb8 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns8 nb8 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca8 s8 a8 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmsa8 a8 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb8 s8 b8 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmsb8 b8 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc8 s8 c8 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xmsc8 c8 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmtn8 dum8 s8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp8 dum8 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xmps9 pt9 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmpi9 s9 s8 pt9 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni9 s9 s8 nb9 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns9 nb9 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca9 s9 a9 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmsa9 a9 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb9 s9 b9 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmsb9 b9 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc9 s9 c9 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xmsc9 c9 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmtn9 dum9 s9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp9 dum9 s9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xmps10 pt10 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmpi10 s10 s9 pt10 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni10 s10 s9 nb10 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns10 nb10 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca10 s10 a10 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmsa10 a10 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb10 s10 b10 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xmsb10 b10 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc10 s10 c10 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xmsc10 c10 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* TAP BUFFER
xmtbn tap tapn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the LOCKWIN flip-flop D input
xmtbp tap tapn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT BUFFER
xmo1n ob s10 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmo1p ob s10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmdon dum10 s10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tap-inverter-sized dummy so stage 10 sees the common load
xmdop dum10 s10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy of tap-inverter size, so stage 10 sees the common load
xmo2n out ob vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vcdl
