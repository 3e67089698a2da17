pfd testbench: charge per cycle against phase error, with the pump as load

.include $ROOT/benches/lib/sources.spice

* DETECTOR AND PUMP
* The request rises before the first ref edge and fb starts one period after ref,
* so ref edge k pairs with fb edge k for either sign of dt. The fb source and the
* request are plain sources, so each case alters them instead of reloading the models.
vdd vdd 0 {vdd}
xrefsrc refs 0 clksrc period=5n delay=2n
vfb fbdrive fbshift pulse({vdd} 0 7n 100p 100p 2.4n 5n)
vfbshift fbshift 0 pwl(0 0 1 0)
rfb fbdrive fbs 50
xrefbuf refs 0 0 vdd vdd ref sky130_fd_sc_hd__clkinv_2
xfbbuf fbs 0 0 vdd vdd fb sky130_fd_sc_hd__clkinv_2
ven enreq 0 pwl(0 0 1n 0 1.1n {vdd})
ren enreq en 1k
xdut ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vc 0 0 ibias vdd 0 cp
xbias vdd ibias vdd 0 bias
* vc is held through an RC, so the pump charge reaches vvc as a smooth current. Read straight
* from a source on vc, the current rang from step to step under trap and scattered the charge
* of a point by about 0.03 fC at ff (this bench, schematic), near the step between the +-2 and
* +-5 ps points.
cvc vc 0 2p
rvc vc vchold 50
vvc vchold 0 {0.64*vdd}

.control
set num_threads=1
option method=trap
option klu
op
let supply = v(vdd)
let halfsupply = supply/2
set vsup = "$&supply"
set vhalf = "$&halfsupply"
destroy all
let half = $vhalf

* STEP CONTROL
* The default chgtol (10 fC) is above every node charge here, so truncation error never limited
* the step and a 5 ps maximum step had to hold the edges all through the run. With chgtol at
* 0.01 fC and trtol at 2 the step shrinks on its own at each edge and grows between edges.
option chgtol=1e-17
option trtol=2

* RETIMED RELEASE
* fb trails ref by 4.5 ns (the path is 0.5 ns short of one period). The request
* rises at 10.3 ns, after ref (7 ns) and before fb (11.5 ns), so release must wait
* for ref at 12 ns and the first pulse must be dn at 16.5 ns.
alter @vfb[pulse] = [ $vsup 0 6.5n 100p 100p 2.4n 5n ]
alter @ven[pwl] = [ 0 0 10.3n 0 10.4n $vsup ]
tran 5p 18n 0 50p
let tup = 1
let tdn = 1
meas tran tup when v(up)=half rise=1
meas tran tdn when v(dn)=half rise=1
meas tran tref when v(ref)=half rise=3
let first_dn = 0
if tdn < tup
  let first_dn = 1
end
let early_pulses = 0
if tup < tref
  let early_pulses = early_pulses + 1
end
if tdn < tref
  let early_pulses = early_pulses + 1
end
echo "retime_pulses_before_release = $&early_pulses"
let dn_after_ref_ns = (tdn - tref)*1e9
let tdn_ns = tdn*1e9
echo "retime_first_is_dn = $&first_dn"
echo "retime_first_dn_ns = $&tdn_ns"
echo "retime_dn_after_ref_ns = $&dn_after_ref_ns"
destroy all

* TRANSFER CURVE
* Charge into vc over 14.5 to 19.5 ns, around the third edge pair. The cycle before
* gives the settling check. The run ends with the second window.
alter @ven[pwl] = [ 0 0 1n 0 1.1n $vsup ]
setplot new
set results = $curplot
let points = 17
let dt = vector(17)
let q = vector(17)
let qprev = vector(17)
let measured = 0
let k = 0
foreach step -300 -200 -100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100 200 300
  let fbdelay = 7e-9 + $step*1e-12
  alter @vfb[pulse] = [ $vsup 0 $&fbdelay 100p 100p 2.4n 5n ]
  tran 5p 19.5n 0 100p
  set run = $curplot
  let qa = -1e99
  let qb = -1e99
  meas tran qa integ i(vvc) from=14.5n to=19.5n
  meas tran qb integ i(vvc) from=9.5n to=14.5n
  let qa = qa*1e15
  let qb = qb*1e15
  set qlast = $&qa
  set qfirst = $&qb
  if $step = 0
    meas tran uprise when v(up)=half rise=3
    meas tran upfall when v(up)=half fall=3
    meas tran dnrise when v(dn)=half rise=3
    meas tran dnfall when v(dn)=half fall=3
    meas tran upbfall when v(upb)=half fall=3
    meas tran upbrise when v(upb)=half rise=3
    meas tran dnbfall when v(dnb)=half fall=3
    let upwidth = (upfall - uprise)*1e12
    let dnwidth = (dnfall - dnrise)*1e12
    let upbwidth = (upbrise - upbfall)*1e12
    let upskew = (upbfall - uprise)*1e12
    let dnskew = (dnbfall - dnrise)*1e12
    let endskew = (dnfall - upbrise)*1e12
    echo "up_width_ps = $&upwidth"
    echo "dn_width_ps = $&dnwidth"
    echo "upb_width_ps = $&upbwidth"
    echo "up_complement_skew_ps = $&upskew"
    echo "dn_complement_skew_ps = $&dnskew"
    echo "end_skew_ps = $&endskew"
  end
  setplot $results
  destroy $run
  if $qlast > -1e80
    let measured = measured + 1
  end
  let dt[k] = $step
  let q[k] = $qlast
  let qprev[k] = $qfirst
  if $step < 0
    let magnitude = -$step
    set magnitude = $&magnitude
    set name = pfd.q_m{$magnitude}ps_fc
  else
    set name = pfd.q_p{$step}ps_fc
  end
  echo "$name = $qlast"
  let k = k + 1
end
echo "points_measured = $&measured"

* GAIN, SETTLING AND DEAD ZONE
let gain = (q[11] - q[5])/20
echo "gain_fc_per_ps = $&gain"
let gain_small = (q[9] - q[7])/4
echo "gain_2ps_fc_per_ps = $&gain_small"
let settle = maximum(abs(q - qprev))
echo "settling_fc = $&settle"
let monotonic_found = 1
let k = 1
while k < points
  if q[k] <= q[k-1]
    let monotonic_found = 0
  end
  let k = k + 1
end

* A missed point reads -1e114 fC, which a first point would pass, so every result of the
* curve asks for all points, and an undefined count leaves them failed.
let complete = 0
if measured = points
  let complete = 1
end
let monotonic = 0
if complete = 1
  let monotonic = monotonic_found
end
echo "monotonic = $&monotonic"

* Sign must follow dt outside +-20 ps, wider than the offset budget.
let signs_found = 1
let k = 0
while k < points
  if abs(dt[k]) >= 20
    if dt[k]*q[k] <= 0
      let signs_found = 0
    end
  end
  let k = k + 1
end
let signs = 0
if complete = 1
  let signs = signs_found
end
echo "sign_correct = $&signs"
let deadzone_ok = monotonic*signs
if gain_small < 0.5*gain
  let deadzone_ok = 0
end
echo "deadzone_ok = $&deadzone_ok"

* STATIC OFFSET
* Phase error at which the charge crosses zero, by linear interpolation.
let offset_found = 1e99
let k = 1
while k < points
  if q[k-1] <= 0
    if q[k] > 0
      let offset_found = dt[k-1] - q[k-1]*(dt[k] - dt[k-1])/(q[k] - q[k-1])
    end
  end
  let k = k + 1
end
let offset = 1e99
if complete = 1
  let offset = offset_found
end
echo "offset_ps = $&offset"
destroy all

* ACROSS THE VC WINDOW
* One run at each VCMON tap (floor 25, inner floor 28, inner top 36, top 39 of 50), with one
* phase point a cycle after the settling pair at 7 ns. The pair at 12 ns is within 0.006 fC
* of the pair at 17 ns in the transfer curve, so one settling pair is enough. Run at 0.64 VDD,
* this sweep put the zero within 0.1 ps of the transfer curve's (ss, schematic). vfbshift adds a
* pulse of +-VDD with the same 100 ps ramps as vfb, which moves the falling edge of the fb
* drive by exactly dt. A point at +-100 ps would give the wave two equal times.
set steplist = ( -300 -20 -10 -5 0 5 10 20 300 )
let edge = 100e-12
let k = 0
set shiftwave = ( 0 0 )
foreach step $steplist
  let dt = $step*1e-12
  if dt ne 0
    let m = abs(dt)
    let start = 7e-9 + 5e-9*(k + 1)
    let low = m
    let high = edge
    if m > edge
      let low = edge
      let high = m
    end
    let height = $vsup*low/edge
    if dt < 0
      let start = start - m
      let height = -height
    end
    let tb = start + low
    let tc = start + high
    let td = start + m + edge
    set shiftwave = ( $shiftwave $&start 0 $&tb $&height $&tc $&height $&td 0 )
  end
  let k = k + 1
end
let stepcount = k
let tstop = 7e-9 + 5e-9*stepcount + 2.5e-9
set tstop = "$&tstop"
set stepcount = "$&stepcount"
alter @vfb[pulse] = [ $vsup 0 7n 100p 100p 2.4n 5n ]
alter @vfbshift[pwl] = [ $shiftwave ]
destroy all

let levelsmeasured = 0
foreach tap 25 28 36 39
  if $tap = 25
    set name = floor
  end
  if $tap = 28
    set name = inner_floor
  end
  if $tap = 36
    set name = inner_top
  end
  if $tap = 39
    set name = top
  end
  let vlevel = $tap/50*$vsup
  alter vvc dc = $&vlevel
  tran 5p $tstop 0 100p

  * charge of each phase point
  let q = vector($stepcount)
  let dt = vector($stepcount)
  let counted = 0
  let k = 0
  foreach step $steplist
    let from = 7e-9 + 5e-9*(k + 1) - 2.5e-9
    let to = from + 5e-9
    let qk = -1e99
    meas tran qk integ i(vvc) from=$&from to=$&to
    if qk > -1e80
      let counted = counted + 1
    end
    let q[k] = qk*1e15
    let dt[k] = $step
    let k = k + 1
  end

  * sign from 20 ps out and the zero, as at 0.64 VDD
  let signs_found = 1
  let offset_found = 1e99
  let qzero_found = 1e99
  let k = 0
  while k < length(q)
    if abs(dt[k]) >= 20
      if dt[k]*q[k] <= 0
        let signs_found = 0
      end
    end
    if dt[k] = 0
      let qzero_found = q[k]
    end
    if k > 0
      if q[k-1] <= 0
        if q[k] > 0
          let offset_found = dt[k-1] - q[k-1]*(dt[k] - dt[k-1])/(q[k] - q[k-1])
        end
      end
    end
    let k = k + 1
  end

  * results only from a complete level
  * An if on an undefined vector is false, so the level starts failed and passes only on a
  * positive test of its counts.
  let signs = 0
  let offset = 1e99
  let qzero = 1e99
  if counted = length(q)
    if length(dt) = length(q)
      let signs = signs_found
      let offset = offset_found
      let qzero = qzero_found
    end
  end
  set signs = "$&signs"
  set offset = "$&offset"
  set qzero = "$&qzero"
  set counted = "$&counted"
  set label = sign_correct_{$name}
  echo "$label = $signs"
  set label = offset_{$name}_ps
  echo "$label = $offset"
  set label = q_zero_{$name}_fc
  echo "$label = $qzero"
  destroy all
  if $counted = $stepcount
    let levelsmeasured = levelsmeasured + 1
  end
end
echo "levels_measured = $&levelsmeasured"
.endc
.end
