* FAR END OF THE CLOCK PATH
* As in cells/dll_core.spice, from ckref_near and ckdata_near to fb.

* ESTIMATED WIRE LOADS
* 300 um of met3, 1 um wide, as pi models
cref_w1 ckref_near 0 38f
rref_w ckref_near ckref_far 14
cref_w2 ckref_far 0 38f
cdata_w1 ckdata_near 0 38f
rdata_w ckdata_near ckdata_far 14
cdata_w2 ckdata_far 0 38f

* SWITCH LOADS
xloadref ckref_far vcm 0 swload
xloaddata ckdata_far vcm 0 swload

* RETURN ROUTE AND RXR
* 300 um of met3, 0.4 um wide, as a pi model
cfb_w1 ckdata_far 0 30f
rfb_w ckdata_far fb_pin 35
cfb_w2 fb_pin 0 30f
xrxr fb_pin rxr_out vdd 0 rx
crxr_out rxr_out 0 20f ; estimated wire, as on ck_rx
xbfb rxr_out fb vdd 0 buf
xbd1 rxr_out dummy1 vdd 0 buf
xbd2 rxr_out dummy2 vdd 0 buf
xbd3 rxr_out dummy3 vdd 0 buf
cfb fb 0 5f ; estimated local wire
cd1 dummy1 0 5f ; estimated, as on the ck_rx side
cd2 dummy2 0 5f
cd3 dummy3 0 5f
