* DETECTOR INPUTS
* ref and fb as cells/dll_core.spice drives them, from the CKIN pin and the CK_FB pin. The bench
* adds the PFD and LOCKWIN, their loads in the core. Both receivers invert, so a falling edge at
* either pin gives a rising edge at the detector.
.subckt detector_inputs ckin ck_fb ref fb vdd vss

* REFERENCE SIDE
xrx ckin ck_rx vdd vss rx
cw_ck_rx ck_rx vss 20f
xbuf_line ck_rx line_in vdd vss buf
xbuf_ref ck_rx ref_early vdd vss buf
xbuf_div ck_rx div_in vdd vss buf
xbuf_mon ck_rx mon_in vdd vss buf
xdlyref ref_early ref vdd vss dlyref

* FEEDBACK SIDE
rw_fb ck_fb fb_in 35
cw_fb_near ck_fb vss 30f
cw_fb_far fb_in vss 30f
xrxr fb_in fb_rx vdd vss rx
cw_fb_rx fb_rx vss 20f
xbuf_fb fb_rx fb vdd vss buf
xbuf_fb_dummy1 fb_rx fb_dummy1 vdd vss buf
xbuf_fb_dummy2 fb_rx fb_dummy2 vdd vss buf
xbuf_fb_dummy3 fb_rx fb_dummy3 vdd vss buf

.ends detector_inputs
