receiver, replica receiver and reference delay
.include $ROOT/benches/lib/switches.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 0.5

* RECEIVER AND BUFFERS
* CKIN edges take 125 ps (100 ps from 10 to 90%) up to the second fall, then 625 ps (500 ps from
* 10 to 90%), the slowest edge that the datasheet allows. The same chain times both, so the slow
* case costs one more cycle. The second and third cycles gave the same figures as the fourth and
* fifth within 0.02 ps at ss -20 C and ff 85 C.
.param fast_edge=125p slow_edge=625p
vck ckdrive 0 pwl(0 {vdd} 1n {vdd} {1n+fast_edge} 0 {3.5n} 0 {3.5n+fast_edge} {vdd}
+ 6n {vdd} {6n+fast_edge} 0 {8.5n} 0 {8.5n+slow_edge} {vdd} 11n {vdd} {11n+slow_edge} 0)
rck ckdrive ckin 50 ; image processor output impedance
.include $ROOT/benches/lib/receiver.spice

* DETECTOR LOADS
* The detector is held disabled, since only its input load matters here.
xpfd ref fb 0 up upb dn dnb vdd 0 pfd
xlockwin ref fb 0 early late harm vdd 0 lockwin

* FORWARD PATH TO THE FAR END
* A buf stands in for the line's last stage.
xbstage line_in ck_dl vdd 0 buf
xphgen ck_dl phref phdata vdd 0 phgen
xdrv phref phdata ckref_near ckdata_near vdd 0 drv

* FAR END
.include $ROOT/benches/lib/far_end.spice

* TRIP POINT
* A slow ramp on an unloaded copy stands in for a dc sweep, which would solve the whole deck at every step.
* It spans 0.5 to 1.4 V only, around the trips seen over the corners (vdd/2 plus 80 to 110 mV in the rx bench at the crossings, schematic).
vtrip trip_in 0 pwl(0 0.5 12n 1.4)
xrxtrip trip_in trip_out vdd 0 rx

.control
set num_threads=1
option method=trap klu

save vdd vcm trip_in trip_out ckin ck_rx ref_in ref ck_dl ckdata_far fb_pin rxr_out fb
op
let vth = @m.xloaddata.xsw.msky130_fd_pr__nfet_01v8[vth]
let vsup = v(vdd)
let vhalf = vsup/2
let vcm = v(vcm)
set vth = "$&vth"
set vcm = "$&vcm"
set vhalf = "$&vhalf"
set vsup = "$&vsup"

* The fast edge is the second cycle and the slow edge the third, over by 12.3 ns at ss.
tran 4p 13n

meas tran ttrip when v(trip_out)=v(trip_in)
meas tran trip find v(trip_in) at=ttrip
echo "trip_v = $&trip"
let tripshift = (trip - $vhalf)*1e3
echo "trip_offset_mv = $&tripshift"

* turn-off level
meas tran tdl when v(ck_dl)=$vhalf rise=2
meas tran tdl_s when v(ck_dl)=$vhalf rise=3
let toff = $vcm + $vth
set toff = "$&toff"
echo "toff_v = $toff"

* receiver and reference side, on the reference edge (ckin falling)
meas tran tckin when v(ckin)=$vhalf fall=2
meas tran tckrx when v(ck_rx)=$vhalf rise=2
meas tran trefin when v(ref_in)=$vhalf rise=2
meas tran tref when v(ref)=$vhalf rise=2
meas tran tckin_s when v(ckin)=$vhalf fall=3
meas tran tckrx_s when v(ck_rx)=$vhalf rise=3
meas tran trefin_s when v(ref_in)=$vhalf rise=3
meas tran tref_s when v(ref)=$vhalf rise=3

* feedback side, on the far-end data fall
meas tran toffx when v(ckdata_far)=$toff fall=2
meas tran tfar when v(ckdata_far)=$vhalf fall=2
meas tran tpin when v(fb_pin)=$vhalf fall=2
meas tran trxr when v(rxr_out)=$vhalf rise=2
meas tran tfb when v(fb)=$vhalf rise=2
meas tran toffx_s when v(ckdata_far)=$toff fall=3
meas tran tfar_s when v(ckdata_far)=$vhalf fall=3
meas tran tpin_s when v(fb_pin)=$vhalf fall=3
meas tran trxr_s when v(rxr_out)=$vhalf rise=3
meas tran tfb_s when v(fb)=$vhalf rise=3

* TERMS AND RESIDUALS
let rxtpd = (tckrx - tckin)*1e12
let buftpd = (trefin - tckrx)*1e12
let dlytpd = (tref - trefin)*1e12
let rxtpd_s = (tckrx_s - tckin_s)*1e12
echo "rx_tpd_ps = $&rxtpd"
echo "rx_tpd_slow_ps = $&rxtpd_s"
echo "buf_tpd_ps = $&buftpd"
echo "dlyref_tpd_ps = $&dlytpd"

let rxrtpd = (trxr - tpin)*1e12
let turnoff = (tfar - toffx)*1e12
let route = (tpin - tfar)*1e12
let fbbuf = (tfb - trxr)*1e12
echo "rxr_tpd_ps = $&rxrtpd"
echo "turnoff_ps = $&turnoff"
echo "return_ps = $&route"
echo "fb_buf_tpd_ps = $&fbbuf"

* With fb aligned to ref, the sampling edge sits residual_ps after the ideal instant (late when
* positive). comp is what the reference side adds beyond the feedback side. Each edge rate gets its
* own far-end terms, although only the receiver side should move with it.
let early = (trxr - toffx)*1e12 - rxtpd
let comp = (tref - tckrx)*1e12 - fbbuf
let residual = comp - early
let early_s = (trxr_s - toffx_s)*1e12 - rxtpd_s
let comp_s = (tref_s - tckrx_s)*1e12 - (tfb_s - trxr_s)*1e12
let residual_s = comp_s - early_s
let shift = residual_s - residual
echo "early_sum_ps = $&early"
echo "dlyref_comp_ps = $&comp"
echo "residual_ps = $&residual"
echo "residual_slow_ps = $&residual_s"
echo "residual_shift_ps = $&shift"

* measure check
* A failed meas leaves its vector undefined here, so the expression fails and ok stays 0.
let ok = 0
let ok = (ttrip gt 0) and (tckrx gt tckin) and (trefin gt tckrx) and (tref gt trefin) and (tfar gt toffx) and (tpin ge tfar) and (trxr gt tpin) and (tfb gt trxr) and (toffx gt tdl) and (tckin_s gt tfb) and (tckrx_s gt tckin_s) and (trefin_s gt tckrx_s) and (tref_s gt trefin_s) and (tfar_s gt toffx_s) and (tpin_s ge tfar_s) and (trxr_s gt tpin_s) and (tfb_s gt trxr_s) and (toffx_s gt tdl_s) and (tdl_s gt tckin_s)
echo "meas_ok = $&ok"
.endc
.end
