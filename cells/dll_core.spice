.subckt dll_path ckin ck_ref ck_data ck_fb vc_line band0 band1 ref fb tap div_in mon_in vdd vss vddo vsso

* RECEIVER AND CK_RX DISTRIBUTION
* Every load of ck_rx has its own buffer, so no load switching at the logic rate reaches ck_rx.
xrx ckin ck_rx vdd vss rx
xbuf_line ck_rx line_in vdd vss buf
xbuf_ref ck_rx ref_early vdd vss buf
xbuf_div ck_rx div_in vdd vss buf
xbuf_mon ck_rx mon_in vdd vss buf
xdlyref ref_early ref vdd vss dlyref

* Estimated wire load of ck_rx across its four buffers
cw_ck_rx ck_rx vss 20f

* DELAY LINE
xline line_in ck_dl tap vc_line band0 band1 vdd vss vcdl

* PHASE GENERATOR AND DRIVER
* The drivers take their rails from a pad pair of their own (vddo, vsso). At lock their edge
* lands on the reference edge at CKIN, and its return current lifts VSS for about 100 ps
* (loop bench on the supply network, extracted line, schematic blocks).
* On the core's rails that moves the receivers' threshold against the board-referenced CKIN
* and feeds a period-2 pattern on the sampling edge.
xphgen ck_dl ph_ref ph_data vdd vss phgen
xdrv ph_ref ph_data drv_ref drv_data vddo vsso drv

* SWITCH ROUTES
* Estimated wire loads: 300 um of 1 um met3 each, 0.047 ohm/sq and 0.25 fF/um with fringe.
rw_ref drv_ref ck_ref 14
cw_ref_near drv_ref vss 38f
cw_ref_far ck_ref vss 38f
rw_data drv_data ck_data 14
cw_data_near drv_data vss 38f
cw_data_far ck_data vss 38f

* RETURN PATH
* Estimated wire load of the CK_FB return: 300 um of 0.4 um met3.
rw_fb ck_fb fb_in 35
cw_fb_near ck_fb vss 30f
cw_fb_far fb_in vss 30f
xrxr fb_in fb_rx vdd vss rx
cw_fb_rx fb_rx vss 20f
xbuf_fb fb_rx fb vdd vss buf

* RXR loaded as RX, so both detector inputs see the same receiver delay
xbuf_fb_dummy1 fb_rx fb_dummy1 vdd vss buf
xbuf_fb_dummy2 fb_rx fb_dummy2 vdd vss buf
xbuf_fb_dummy3 fb_rx fb_dummy3 vdd vss buf

.ends dll_path

.subckt dll_core ckin ck_ref ck_data ck_fb vc band0 band1 preset pfd_en bias_en
+ clk_logic low high inlow inhigh early late harm present vdd vss vddo vsso vddl vssl

* CLOCK PATH
* The path is a subcircuit of its own, so that the line bench measures the same path as the loop.
xpath ckin ck_ref ck_data ck_fb vc_line band0 band1 ref fb tap div_in mon_in vdd vss vddo vsso dll_path

* DETECTOR, PUMP AND LOOP CAPACITOR
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb vc preset vpre ibias vdd vss cp
xlf vc vss lf
xbias bias_en ibias vdd vss bias

* Estimated wire load of vc from the pump to the line, 100 um of met2.
rw_vc vc vc_line 90
cw_vc_near vc vss 10f
cw_vc_far vc_line vss 10f

* MONITORS AND LOGIC CLOCK
* DIV4, VCMON and the logic (dll_ctrl) take their rails from a pad pair of their own (vddl, vssl).
* On the core's rails their current pulse after each clk_logic edge dipped the core rail by
* 15.4 mV on average in the nanosecond after a launch against 6.7 mV for the other three edges,
* and at 100 MHz the edges launched there sat about 8 ps late (the design review's loop run at ff, 1.89 V, -20 C,
* passives high, 500 ps CKIN edges). Their pattern repeats every fourth reference edge, so no
* phase of clk_logic keeps it off the path, which holds one edge in flight at every instant.
* LOCKWIN and REFMON stay on the core's rails: they switch alike on every reference edge.
xvcmon vc clk_logic low high inlow inhigh vpre vddl vssl vcmon
xlockwin ref fb tap early late harm vdd vss lockwin
xrefmon mon_in present vdd vss refmon
xdiv4 div_in clk_logic vddl vssl div4

* DECOUPLING
xdecap vdd vss decap
xdecap_o vddo vsso decap $ the drivers draw most of the edge charge that the cell is sized for
xdecap_l vddl vssl decap $ the cell of the core's rails, so the logic's pulse meets the network it met there

.ends dll_core
