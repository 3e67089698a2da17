* PACKAGE AND GRID
* One VDD and one VSS pin from the board to one rail pair of the IP. The loop deck takes two copies
* from the same board supply: one for the core's rails and one for the switch drivers' own pad pair.
* The board source stands for the board's own decoupling, so the network starts at the pin.
.subckt supply_network board_vdd board_vss vdd vss
rpin_vdd board_vdd lead_vdd 0.2 ; package lead and 1 mm bond wire
lpin_vdd lead_vdd pad_vdd 1n ; 1 mm bond wire, no mutual coupling to the VSS wire
rgrid_vdd pad_vdd vdd 0.5 ; 500 um of 30 um met5 strap from the pad to the block (0.029 ohm/sq)
rpin_vss board_vss lead_vss 0.2
lpin_vss lead_vss pad_vss 1n
rgrid_vss pad_vss vss 0.5
.ends supply_network

* LOGIC SUPPLY CURRENT
* The logic switches 3.0 pF a cycle of clk_logic, the flow's report_power over V^2 f at both
* of its corners (0.48 mW at 1.60 V and 0.70 mW at 1.95 V with a 62.5 MHz clock and the tools'
* default activity, routed dll_ctrl). Nets and combinational outputs charge after the rising
* edge and the internal nodes of flops and clock buffers split between both edges, so 2.1 pF
* rise after the rising edge and 0.9 pF after the falling one, each in about a nanosecond as
* the clock tree and the logic behind it switch.
.subckt logic_load clk vdd vss
cw_clk clk vss 30f ; estimated route from DIV4 to the clock root
xp_root clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock root, a few fF on clk
xn_root clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_rise rising clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.1 pF in about 1 ns
xn_rise rising clk_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
c_rise rising vss 2.1p
xp_fall falling rising vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.9 pF in about 1 ns
xn_fall falling rising vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
c_fall falling vss 0.9p
.ends logic_load
