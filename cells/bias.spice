.subckt bias en ibias vdd vss

* ENABLE
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, drives only switch gates
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xenp

* THRESHOLD REFERENCE
* The current is the Vgs of xn1 over xr1, so it goes as 1/R rather than the 1/R^2 of a beta
* multiplier. It falls by about a tenth from -20 to 85 C, as the threshold falls and xr1 rises.
* The stack of xp1, xn2 and xr1 must fit in 1.71 V at ss and -20 C, hence low-Vt devices.
xp1 nb nb vs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, Vsg about 0.7 V
xp2 vx nb vs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xp1
xn2 nb vx vg vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower, wide to keep vx low
xn1 vx vg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets Vgs near 0.6 V at 10 uA
xr1 vg vss vss sky130_fd_pr__res_high_po w=0.69 l=165 $ about 76 kOhm, 8 uA at tt; 2.76 MHz of loop bandwidth at tt, -20 C (model bench, scratch run at bd831b5)

* OUTPUT
xpo ibias nb vs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy

* START-UP
* While vx sits low, start is pulled high and xst pulls nb to ground, so xp2 lifts vx and
* xn2 starts the current. Once running, vx sits above 1 V and xsn holds start low.
xsp start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA pull-up
xsn start vx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats xsp once vx is up
xst nb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small kick

* SHUTDOWN
* en low parks every gate at a rail. The low-Vt PMOS leak tens of nA at fs and 85 C with
* their gates at vdd, so a standard switch also opens their sources.
xoffv vs enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 15 mV with all three branches on
xoffp nb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clamp
xoffn vx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp
xoffs start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp

.ends bias
