.subckt bias en ibias vdd vss

* ENABLE
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BETA MULTIPLIER
xp1 nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 vn nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pump diode
xn2 nb vn rs vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
xr1 rs vss vss sky130_fd_pr__res_high_po w=0.69 l=18 $ about 8 kOhm, sets 10 uA at tt

* OUTPUT
xpo ibias nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy

* START-UP
* While vn sits at ground, start is pulled high and xst pulls nb to ground, which
* turns the PMOS pair fully on. Once vn carries current, xsn holds start low.
* xst must not tie nb to vn. At ss and -20 C the PMOS and NMOS thresholds add up
* to the whole supply, and that path holds a stable low-current state.
xsp start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA pull-up
xsn start vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats xsp once vn is up
xst nb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small kick

* SHUTDOWN
* en low parks every gate at a rail, so ibias carries no current.
xoffp nb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clamp
xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp
xoffs start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp

.ends bias
