mismatch: static phase error of one mismatch sample, from the receiver and replica, detector, pump and driver
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/switches.spice

.param period=5n edge=100p first=250p
.param lead=280p ; forward edge ahead of the ckin edge that puts fb near the zero-charge phase at tt
.param step=40p ; each side of that phase, so most samples interpolate

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 0.5

* RECEIVER AND BUFFERS
xck ckin 0 clksrc period={period} duty=0.5 delay={first - edge/2} edge={edge}
.include $ROOT/benches/lib/receiver.spice
xlineload line_in line_out vdd 0 buf ; stands in for the line's first stage

* DETECTOR AND PUMP
* vc is held at 0.64 of vdd through an RC, so the pump charge reaches vvc as a smooth current.
* Read straight from a source on vc, the current rang from step to step under trap and moved
* the charge of a pair by up to 0.2 fC (10 ps) with the window ends.
ven enreq 0 pwl(0 0 50p 0 100p {vdd})
ren enreq en 1k
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vc 0 0 ibias vdd 0 cp
xbias vdd ibias vdd 0 bias
cvc vc 0 200f
rvc vc vchold 500
vvc vchold 0 {0.64*vdd}
xlockwin ref fb 0 early late harm vdd 0 lockwin

* FORWARD PATH
* The line's output has its own source, so each pair can be placed around the zero-charge
* phase. The first ckin edge only releases the detector. Pair 2 has fb early by step, pair 3
* late by step.
.param m2={first + period - lead - step}
.param m3={first + 2*period - lead + step}
.param h={period/2}
vfwd fdrive 0 pwl(0 0
+ {m2-edge/2} 0 {m2+edge/2} {vdd} {m2+h-edge/2} {vdd} {m2+h+edge/2} 0
+ {m3-edge/2} 0 {m3+edge/2} {vdd})
rfwd fdrive fwd 50
xbstage fwd ck_dl vdd 0 buf ; stands in for the line's last stage
xphgen ck_dl phref phdata vdd 0 phgen
xdrv phref phdata ckref_near ckdata_near vdd 0 drv

* FAR END
.include $ROOT/benches/lib/far_end.spice

.control
set num_threads=1
option method=trap klu

save vdd vcm ckin ref fb ckdata_far upb dn vvc#branch
op

* TURN-OFF LEVEL
let vth = @m.xloaddata.xsw.msky130_fd_pr__nfet_01v8[vth]
let vsup = v(vdd)
let vhalf = vsup/2
let toff = v(vcm) + vth
set vhalf = "$&vhalf"
set toff = "$&toff"
echo "toff_v = $toff"

* PUMP CURRENTS
* Both sources are steered to the dump node, which sits at vc.
let iup = abs(@m.xcp.xps.msky130_fd_pr__pfet_01v8[id])
let idn = abs(@m.xcp.xns.msky130_fd_pr__nfet_01v8[id])
let imismatch = (iup - idn)/(0.5*(iup + idn))
let imismatch_pct = imismatch*100
set imismatch = "$&imismatch"
echo "pump_mismatch_pct = $&imismatch_pct"

* Pair 3 is over, charge included, 2.2 ns after its ckin edge. Against a 2 ps step, the 20 ps
* step moved spe_ps by -2.7 to -5.1 ps on the nominal deck and two samples, about 1.2 ps rms
* on the spread. A 10 ps step tracked within 1 ps but took half as long again.
tran 20p 12.45n

* PAIRS
* Pair k belongs to the k-th falling edge of ckin. Its window opens 1 ns before that edge
* and closes 2.2 ns after it, before the next edge of either source.
let dt = vector(2)
let q = vector(2)
let ref_side = vector(2)
let fb_side = vector(2)
let turnoff = vector(2)
let overlap = vector(2)
let measured = 0
let j = 0
foreach pair 2 3
  unlet tck tref tfb toffx tfar tupon tupoff tdnon tdnoff qpair good
  meas tran tck when v(ckin)=$vhalf fall=$pair
  let ta = tck - 1n
  let tb = tck + 2.2n
  set ta = "$&ta"
  set tb = "$&tb"
  meas tran tref when v(ref)=$vhalf rise=1 td=$ta
  meas tran tfb when v(fb)=$vhalf rise=1 td=$ta
  meas tran toffx when v(ckdata_far)=$toff fall=1 td=$ta
  meas tran tfar when v(ckdata_far)=$vhalf fall=1 td=$ta
  meas tran tupon when v(upb)=$vhalf fall=1 td=$ta
  meas tran tupoff when v(upb)=$vhalf rise=1 td=$ta
  meas tran tdnon when v(dn)=$vhalf rise=1 td=$ta
  meas tran tdnoff when v(dn)=$vhalf fall=1 td=$ta
  meas tran qpair integ i(vvc) from=$ta to=$tb
  let good = (tref gt tck) and (tfb gt tfar) and (tfar gt toffx) and (toffx gt ta) and (tupoff gt tupon) and (tdnoff gt tdnon) and (tupoff lt tb) and (tdnoff lt tb)
  let measured = measured + good
  let dt[j] = (tfb - tref)*1e12
  let q[j] = qpair*1e15
  let ref_side[j] = (tref - tck)*1e12
  let fb_side[j] = (tfb - tfar)*1e12
  let turnoff[j] = (tfar - toffx)*1e12
  let lastoff = (tupoff + tdnoff - abs(tupoff - tdnoff))/2
  let firston = (tupon + tdnon + abs(tupon - tdnon))/2
  let overlap[j] = (lastoff - firston)*1e12
  let j = j + 1
end
let dt_early = dt[0]
let dt_late = dt[1]
let q_early = q[0]
let q_late = q[1]
echo "pairs_measured = $&measured"
echo "dt_early_ps = $&dt_early"
echo "dt_late_ps = $&dt_late"
echo "q_early_fc = $&q_early"
echo "q_late_fc = $&q_late"

* DETECTOR AND PUMP
* offset is the phase (fb after ref at the detector) where the net charge crosses zero, on the
* line through the two pairs. While both switches are on, the pump's current mismatch leaves a
* charge that a phase error of -mismatch times that overlap cancels. That is the pump's share,
* and the detector's share is the rest (its timing and the switch charge).
let qslope = (q[1] - q[0])/(dt[1] - dt[0])
let offset = dt[0] - q[0]/qslope
let tboth = overlap[0] + (offset - dt[0])*(overlap[1] - overlap[0])/(dt[1] - dt[0])
let pump = -$imismatch*tboth
let pfd = offset - pump
echo "gain_fc_per_ps = $&qslope"
echo "overlap_ps = $&tboth"

* PATH TERMS
* The sampling edge is late by what the reference side adds after the ckin edge and early by
* what the feedback side adds after the sampling edge, including the far-end fall from the
* turn-off level to vdd/2.
let rx = mean(ref_side) - mean(fb_side)
let drv = -mean(turnoff)

* SUM
* The loop nulls the net pump charge, so at lock fb trails ref at the detector by the offset,
* and the sampling edge moves with every term by its own sign. In each sample the terms add,
* since the loop nulls only their sum. Each term also carries its systematic part, the same in
* every sample and -1.26 ps in all at tt with the mismatch switched off (--samples 0), and
* that part stays in the mean.
let spe = rx + drv + pfd + pump

* CHECKS
* A failed meas leaves its vector undefined, so the line fails and ok stays 0.
let ok = 0
let ok = (measured eq 2) and (qslope gt 0) and (tboth gt 0)
echo "meas_ok = $&ok"
if ok > 0.5
  echo "rx_ps = $&rx"
  echo "drv_ps = $&drv"
  echo "pfd_ps = $&pfd"
  echo "pump_ps = $&pump"
  echo "spe_ps = $&spe"
else
  echo "mismatch bench: a measure failed, no figure printed"
end
rusage time
.endc
.end
