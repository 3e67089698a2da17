* RECEIVER SIDE
* As in cells/dll_core.spice, from ckin to ref.

xrx ckin ck_rx vdd 0 rx
cck_rx ck_rx 0 20f ; estimated ck_rx wire
xbline ck_rx line_in vdd 0 buf
xbref ck_rx ref_in vdd 0 buf
xbdiv ck_rx div_in vdd 0 buf
xbmon ck_rx mon_in vdd 0 buf
xdiv div_in clk_logic vdd 0 div4
cmon mon_in 0 5f ; estimated refmon input

* REFERENCE DELAY
xdly ref_in ref vdd 0 dlyref
cref ref 0 5f ; estimated local wire
