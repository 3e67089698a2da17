* STRONGARM LATCH WITH SR OUTPUT
* q rises on the clock edge after inp passes inn and holds through the reset phase.
.subckt vcmon_latch ck inp inn q vdd vss
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate in about 300 ps at ss
xin1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for offset
xin2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 op on d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 on op d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vdd while ck is low
xp7 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp8 on ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp9 d1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp10 d2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND set-reset latch
xp11 q op vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp12 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn11 q op s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn12 s1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp13 qb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp14 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn13 qb on s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn14 s2 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vcmon_latch

* PREAMPLIFIER
* Resistive loads keep the outputs near vdd, where the latch pair works best, and the
* resistive tail needs no bias. The latch kick reaches vc only through the overlap
* capacitance of the input device.
.subckt vcmon_pre inp inn outp outn vdd vss params: ltail=200
xin1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and wide for low offset, weak inversion
xin2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1 vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 0.2 V drop at 1 uA
xload2 vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=200
xtail tail vss vss sky130_fd_pr__res_high_po w=0.35 l={ltail} $ sets the tail near 2 uA at the threshold
xcap1 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF takes the latch kick, 10 ns settling
xcap2 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends vcmon_pre

.subckt vcmon vc clk low high vdd vss
* REFERENCE LADDER
* Fifty equal segments of about 20 kohm: 25 below the floor, 14 between floor and top,
* 11 above the top, so the taps sit at 0.50 and 0.78 of vdd.
xr1 lad1 vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xr2 lad2 lad1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr3 lad3 lad2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr4 lad4 lad3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr5 lad5 lad4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr6 lad6 lad5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr7 lad7 lad6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr8 lad8 lad7 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr9 lad9 lad8 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr10 lad10 lad9 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr11 lad11 lad10 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr12 lad12 lad11 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr13 lad13 lad12 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr14 lad14 lad13 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr15 lad15 lad14 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr16 lad16 lad15 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr17 lad17 lad16 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr18 lad18 lad17 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr19 lad19 lad18 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr20 lad20 lad19 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr21 lad21 lad20 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr22 lad22 lad21 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr23 lad23 lad22 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr24 lad24 lad23 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr25 floor lad24 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr26 lad26 floor vss sky130_fd_pr__res_high_po w=0.35 l=20
xr27 lad27 lad26 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr28 lad28 lad27 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr29 lad29 lad28 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr30 lad30 lad29 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr31 lad31 lad30 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr32 lad32 lad31 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr33 lad33 lad32 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr34 lad34 lad33 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr35 lad35 lad34 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr36 lad36 lad35 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr37 lad37 lad36 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr38 lad38 lad37 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr39 top lad38 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr40 lad40 top vss sky130_fd_pr__res_high_po w=0.35 l=20
xr41 lad41 lad40 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr42 lad42 lad41 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr43 lad43 lad42 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr44 lad44 lad43 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr45 lad45 lad44 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr46 lad46 lad45 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr47 lad47 lad46 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr48 lad48 lad47 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr49 lad49 lad48 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr50 vdd lad49 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcfloor floor vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the tap against the preamp kick
xctop top vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CLOCK BUFFER
xpck1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnck1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpck2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both latch tails and resets
xnck2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLOOR COMPARATOR
xprefloor vc floor vcfloor_p vcfloor_n vdd vss vcmon_pre ltail=200 $ tail near 0.45 V at the floor
xlatchfloor ck vcfloor_n vcfloor_p lowq vdd vss vcmon_latch

* TOP COMPARATOR
xpretop vc top vctop_p vctop_n vdd vss vcmon_pre ltail=450 $ tail near 0.9 V at the top
xlatchtop ck vctop_p vctop_n highq vdd vss vcmon_latch

* OUTPUTS
xplow low lowqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlow low lowqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplowq lowqb lowq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnlowq lowqb lowq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphigh high highqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhigh high highqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphighq highqb highq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnhighq highqb highq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vcmon
