.subckt dll_core ckin ck_ref ck_data ck_fb vc band0 band1 preset pfd_en bias_en clk_logic low high early late harm present vdd vss
xrx ckin ck_rx vdd vss rx
xline a ck_dl tap vc band0 band1 vdd vss vcdl
xextra a b vdd vss spare
rwire dd ck_data 20 ; estimated wire
.ends dll_core
