pfd testbench: charge per cycle against phase error, with the pump as load

.include $ROOT/benches/lib/sources.spice

vdd vdd 0 {vdd}

* ONE POINT OF THE TRANSFER CURVE
* The request rises before the first ref edge, and fb starts one period after ref,
* so ref edge k pairs with fb edge k for either sign of dt.
.subckt point vdd params: dtps=0
xrefsrc refs 0 clksrc period=5n delay=2n
xfbsrc fbs 0 clksrc period=5n delay={7n + dtps*1p}
xrefbuf refs 0 0 vdd vdd ref sky130_fd_sc_hd__clkinv_2
xfbbuf fbs 0 0 vdd vdd fb sky130_fd_sc_hd__clkinv_2
ven enreq 0 pwl(0 0 1n 0 1.1n {vdd})
ren enreq en 1k
xdut ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vc 0 ibias vdd 0 cp
xbias vdd ibias vdd 0 bias
vvc vc 0 {0.64*vdd}
.ends point

xm300 vdd point dtps=-300
xm200 vdd point dtps=-200
xm100 vdd point dtps=-100
xm50 vdd point dtps=-50
xm20 vdd point dtps=-20
xm10 vdd point dtps=-10
xm5 vdd point dtps=-5
xm2 vdd point dtps=-2
xz vdd point dtps=0
xp2 vdd point dtps=2
xp5 vdd point dtps=5
xp10 vdd point dtps=10
xp20 vdd point dtps=20
xp50 vdd point dtps=50
xp100 vdd point dtps=100
xp200 vdd point dtps=200
xp300 vdd point dtps=300

* RETIMED RELEASE
* fb trails ref by 4.5 ns (the path is 0.5 ns short of one period). The request
* rises at 10.3 ns, after ref (7 ns) and before fb (11.5 ns), so release must wait
* for ref at 12 ns and the first pulse must be dn at 16.5 ns.
xrrefsrc rrefs 0 clksrc period=5n delay=2n
xrfbsrc rfbs 0 clksrc period=5n delay=6.5n
xrrefbuf rrefs 0 0 vdd vdd rref sky130_fd_sc_hd__clkinv_2
xrfbbuf rfbs 0 0 vdd vdd rfb sky130_fd_sc_hd__clkinv_2
vren renreq 0 pwl(0 0 10.3n 0 10.4n {vdd})
rren renreq ren 1k
xrdut rref rfb ren rup rupb rdn rdnb vdd 0 pfd
xrcp rup rupb rdn rdnb rvc 0 ribias vdd 0 cp
xrbias vdd ribias vdd 0 bias
vrvc rvc 0 {0.64*vdd}

.control
set num_threads=1
option method=trap
tran 2p 25n 0 2p

* CHARGE PER CYCLE
* Taken from 19.5 to 24.5 ns, around the fourth edge pair. The cycle before gives the settling check.
let points = 17
let dt = vector(17)
let q = vector(17)
let qprev = vector(17)
let dt[0] = -300
let dt[1] = -200
let dt[2] = -100
let dt[3] = -50
let dt[4] = -20
let dt[5] = -10
let dt[6] = -5
let dt[7] = -2
let dt[8] = 0
let dt[9] = 2
let dt[10] = 5
let dt[11] = 10
let dt[12] = 20
let dt[13] = 50
let dt[14] = 100
let dt[15] = 200
let dt[16] = 300
let k = 0
let measured = 0
foreach name m300 m200 m100 m50 m20 m10 m5 m2 z p2 p5 p10 p20 p50 p100 p200 p300
  let qa = -1e99
  let qb = -1e99
  meas tran qa integ i(v.x$name.vvc) from=19.5n to=24.5n
  meas tran qb integ i(v.x$name.vvc) from=14.5n to=19.5n
  if qa > -1e98
    let measured = measured + 1
  end
  let q[k] = qa*1e15
  let qprev[k] = qb*1e15
  let qk = q[k]
  echo "pfd.q_$name"_fc = $&qk"
  let k = k + 1
end
echo "pfd.points_measured = $&measured"

* GAIN, SETTLING AND DEAD ZONE
let gain = (q[11] - q[5])/20
echo "pfd.gain_fc_per_ps = $&gain"
let gain_small = (q[9] - q[7])/4
echo "pfd.gain_2ps_fc_per_ps = $&gain_small"
let settle = maximum(abs(q - qprev))
echo "pfd.settling_fc = $&settle"
let monotonic = 1
let k = 1
while k < points
  if q[k] <= q[k-1]
    let monotonic = 0
  end
  let k = k + 1
end
echo "pfd.monotonic = $&monotonic"

* Sign must follow dt outside +-20 ps, which is wider than the offset budget at this corner.
let signs = 1
let k = 0
while k < points
  if abs(dt[k]) >= 20
    if dt[k]*q[k] <= 0
      let signs = 0
    end
  end
  let k = k + 1
end
echo "pfd.sign_correct = $&signs"
let deadzone_ok = monotonic*signs
if gain_small < 0.5*gain
  let deadzone_ok = 0
end
echo "pfd.deadzone_ok = $&deadzone_ok"

* STATIC OFFSET
* Phase error at which the charge crosses zero, by linear interpolation.
let offset = 1e99
let k = 1
while k < points
  if q[k-1] <= 0
    if q[k] > 0
      let offset = dt[k-1] - q[k-1]*(dt[k] - dt[k-1])/(q[k] - q[k-1])
    end
  end
  let k = k + 1
end
echo "pfd.offset_ps = $&offset"

* RESET PULSE
* Width of up and of dn at zero phase error, at half supply.
let half = 0.9
meas tran uprise when v(xz.up)=half rise=4
meas tran upfall when v(xz.up)=half fall=4
meas tran dnrise when v(xz.dn)=half rise=4
meas tran dnfall when v(xz.dn)=half fall=4
let upwidth = (upfall - uprise)*1e12
let dnwidth = (dnfall - dnrise)*1e12
echo "pfd.up_width_ps = $&upwidth"
echo "pfd.dn_width_ps = $&dnwidth"
meas tran upbfall when v(xz.upb)=half fall=4
let upskew = (upbfall - uprise)*1e12
echo "pfd.up_complement_skew_ps = $&upskew"
meas tran dnbfall when v(xz.dnb)=half fall=4
let dnskew = (dnbfall - dnrise)*1e12
echo "pfd.dn_complement_skew_ps = $&dnskew"

* RETIME
let tup = 1
let tdn = 1
meas tran tup when v(rup)=half rise=1
meas tran tdn when v(rdn)=half rise=1
meas tran tref when v(rref)=half rise=3
let first_dn = 0
if tdn < tup
  let first_dn = 1
end
let release_ns = (tdn - tref)*1e9
echo "pfd.retime_first_is_dn = $&first_dn"
echo "pfd.retime_first_dn_after_ref_ns = $&release_ns"
let tdn_ns = tdn*1e9
echo "pfd.retime_first_dn_ns = $&tdn_ns"
.endc
.end
