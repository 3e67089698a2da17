receiver, replica receiver and reference delay
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/switches.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 0.5

* RECEIVER AND BUFFERS
xck ckin 0 clksrc period=5n duty=0.5 delay=1n edge=100p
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
vtrip trip_in 0 pwl(0 0 26n {vdd})
xrxtrip trip_in trip_out vdd 0 rx

.control
set num_threads=1
option method=trap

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

* Every measured edge is in the fourth cycle and is over by 17 ns at ss.
tran 4p 20n

meas tran ttrip when v(trip_out)=v(trip_in)
meas tran trip find v(trip_in) at=ttrip
echo "trip_v = $&trip"
let tripshift = (trip - $vhalf)*1e3
echo "trip_offset_mv = $&tripshift"

* turn-off level
meas tran tdl when v(ck_dl)=$vhalf rise=4
let toff = $vcm + $vth
set toff = "$&toff"
echo "toff_v = $toff"

* receiver and reference side, on the reference edge (ckin falling)
meas tran tckin when v(ckin)=$vhalf fall=4
meas tran tckrx when v(ck_rx)=$vhalf rise=4
meas tran trefin when v(ref_in)=$vhalf rise=4
meas tran tref when v(ref)=$vhalf rise=4
let rxtpd = (tckrx - tckin)*1e12
let buftpd = (trefin - tckrx)*1e12
let dlytpd = (tref - trefin)*1e12
echo "rx_tpd_ps = $&rxtpd"
echo "buf_tpd_ps = $&buftpd"
echo "dlyref_tpd_ps = $&dlytpd"

* feedback side, on the far-end data fall
meas tran toffx when v(ckdata_far)=$toff fall=4
meas tran tfar when v(ckdata_far)=$vhalf fall=4
meas tran tpin when v(fb_pin)=$vhalf fall=4
meas tran trxr when v(rxr_out)=$vhalf rise=4
meas tran tfb when v(fb)=$vhalf rise=4
let rxrtpd = (trxr - tpin)*1e12
let turnoff = (tfar - toffx)*1e12
let route = (tpin - tfar)*1e12
let fbbuf = (tfb - trxr)*1e12
echo "rxr_tpd_ps = $&rxrtpd"
echo "turnoff_ps = $&turnoff"
echo "return_ps = $&route"
echo "fb_buf_tpd_ps = $&fbbuf"

* early terms and their cancellation
* With fb aligned to ref, the sampling edge sits residual_ps after the ideal instant (late when
* positive). comp is what the reference side adds beyond the feedback side.
let early = (trxr - toffx)*1e12 - rxtpd
let comp = (tref - tckrx)*1e12 - fbbuf
let residual = comp - early
echo "early_sum_ps = $&early"
echo "dlyref_comp_ps = $&comp"
echo "residual_ps = $&residual"

* measure check
* A failed meas leaves its vector undefined here, so the expression fails and ok stays 0.
let ok = 0
let ok = (ttrip gt 0) and (tckrx gt tckin) and (trefin gt tckrx) and (tref gt trefin) and (tfar gt toffx) and (tpin ge tfar) and (trxr gt tpin) and (tfb gt trxr) and (toffx gt tdl)
echo "meas_ok = $&ok"
.endc
.end
