* STRONGARM LATCH WITH SET-RESET OUTPUT
* q changes on the rising edge of ck and holds through the reset phase.
.subckt vcmon_latch ck inp inn q vdd vss
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resolves in well under half a 50 MHz period at ss
xin1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice minimum length for offset, narrow for little kickback
xin2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 op on d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative pair
xn4 on op d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while ck is low
xp7 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp8 on ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp9 d1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp10 d2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The set-reset latch sees op and on only through these inverters. Its own input
* capacitance depends on the stored state, and on op and on it would give hysteresis.
xp11 set op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on op and on
xn11 set op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp12 reset on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn12 reset on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR set-reset latch
xp13 q1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp14 q qb q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn13 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn14 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp15 qb1 set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp16 qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn15 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn16 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vcmon_latch

* PREAMPLIFIER
* Resistive loads keep the outputs near vdd, where the latch pair works, and the resistive
* tail needs no bias. Each input device drives its load through a cascode with its gate on
* vdd, so the latch kick on the outputs barely moves the drains and little of it reaches vc
* through the overlap capacitance. The ladder tap rides on inn, so its holding capacitor is
* placed here and moves with the tap.
.subckt vcmon_pre inp inn outp outn vdd vss params: ltail=200
xin1 drainn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and wide for offset, weak inversion at 1 uA
xin2 drainp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas1 outn vdd drainn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source near 1.1 V leaves the input pair in saturation at the top tap (vcmon bench, ff, schematic)
xcas2 outp vdd drainp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1 vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, gain of about three
xload2 vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=200
xtail tail vss vss sky130_fd_pr__res_high_po w=0.35 l={ltail} $ 1 to 2 uA at the threshold
xcap1 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, settles in 10 ns
xcap2 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcref inn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds the tap against the kick
.ends vcmon_pre

.subckt vcmon vc clk low high inlow inhigh vpre vdd vss
* REFERENCE LADDER
* Fifty equal segments of about 20 kohm, 1.8 uA at 1.8 V, so a tap k sits at k/50 of VDD.
* Taps: floor 25, inner floor 28, inner top 36, top 39, vpre 40.
xr1 ladder1 vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xr2 ladder2 ladder1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr3 ladder3 ladder2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr4 ladder4 ladder3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr5 ladder5 ladder4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr6 ladder6 ladder5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr7 ladder7 ladder6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr8 ladder8 ladder7 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr9 ladder9 ladder8 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr10 ladder10 ladder9 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr11 ladder11 ladder10 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr12 ladder12 ladder11 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr13 ladder13 ladder12 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr14 ladder14 ladder13 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr15 ladder15 ladder14 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr16 ladder16 ladder15 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr17 ladder17 ladder16 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr18 ladder18 ladder17 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr19 ladder19 ladder18 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr20 ladder20 ladder19 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr21 ladder21 ladder20 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr22 ladder22 ladder21 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr23 ladder23 ladder22 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr24 ladder24 ladder23 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr25 floor ladder24 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr26 ladder26 floor vss sky130_fd_pr__res_high_po w=0.35 l=20
xr27 ladder27 ladder26 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr28 ladder28 ladder27 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr29 ladder29 ladder28 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr30 ladder30 ladder29 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr31 ladder31 ladder30 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr32 ladder32 ladder31 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr33 ladder33 ladder32 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr34 ladder34 ladder33 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr35 ladder35 ladder34 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr36 ladder36 ladder35 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr37 ladder37 ladder36 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr38 ladder38 ladder37 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr39 top ladder38 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr40 vpre top vss sky130_fd_pr__res_high_po w=0.35 l=20
xr41 ladder41 vpre vss sky130_fd_pr__res_high_po w=0.35 l=20
xr42 ladder42 ladder41 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr43 ladder43 ladder42 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr44 ladder44 ladder43 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr45 ladder45 ladder44 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr46 ladder46 ladder45 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr47 ladder47 ladder46 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr48 ladder48 ladder47 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr49 ladder49 ladder48 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr50 vdd ladder49 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcpre vpre vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds the tap when the preset buffer starts

* CLOCK BUFFER
xpck1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnck1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpck2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives four latch tails and resets
xnck2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FLOOR COMPARATOR
xprefloor vc floor floorp floorn vdd vss vcmon_pre ltail=200 $ tail near 0.3 V at the floor
xlatchfloor ck floorn floorp lowq vdd vss vcmon_latch

* INNER FLOOR COMPARATOR
xpreinlow vc ladder28 inlowp inlown vdd vss vcmon_pre ltail=270 $ tail near 0.4 V at the tap
xlatchinlow ck inlown inlowp inlowq vdd vss vcmon_latch

* INNER TOP COMPARATOR
xpreinhigh vc ladder36 inhighp inhighn vdd vss vcmon_pre ltail=390 $ tail near 0.7 V at the tap
xlatchinhigh ck inhighp inhighn inhighq vdd vss vcmon_latch

* TOP COMPARATOR
xpretop vc top topp topn vdd vss vcmon_pre ltail=450 $ tail near 0.8 V at the top
xlatchtop ck topp topn highq vdd vss vcmon_latch

* OUTPUTS
xplowq lowqb lowq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnlowq lowqb lowq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplow low lowqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlow low lowqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphighq highqb highq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnhighq highqb highq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphigh high highqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhigh high highqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinlowq inlowqb inlowq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xninlowq inlowqb inlowq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinlow inlow inlowqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninlow inlow inlowqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinhighq inhighqb inhighq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xninhighq inhighqb inhighq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinhigh inhigh inhighqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninhigh inhigh inhighqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vcmon
