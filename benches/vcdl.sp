vcdl block bench: delay at the ends of the vc window in every band, tap fraction, duty and line power

* SUPPLIES
* The line has its own supply source so that its power is read alone.
vsup vdd 0 {vdd}
vline vddl 0 {vdd}
vgnd vss 0 0

* CLOCK INTO THE LINE
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd})
rclk clk_src clk_r 50
xdrive clk_r vss vss vdd vdd in sky130_fd_sc_hd__buf_4

* BAND CODE AND CONTROL VOLTAGE
vband0 band0_src 0 0
vband1 band1_src 0 0
xbuf0 band0_src vss vss vdd vdd band0 sky130_fd_sc_hd__buf_1
xbuf1 band1_src vss vss vdd vdd band1 sky130_fd_sc_hd__buf_1
vvc vc 0 pwl(0 {0.78*vdd} 1 {0.78*vdd})

* LINE
xline in out tap vc band0 band1 vddl vss vcdl

* LOADS
xnext out vss vss vdd vdd next_n sky130_fd_sc_hd__inv_4
cout out 0 10f
cnext next_n 0 5f
xharm in tap vdd vss vss vdd vdd harm_q sky130_fd_sc_hd__dfrtp_1

.option method=trap klu
.control
set num_threads=1
save v(vdd) v(in) v(out) v(tap) i(vline)
op
let vsupply = v(vdd)
set supply = "$&vsupply"

setplot const
let vddv = $supply
let half = vddv/2
let npt = 2
let nres = 8
let rise = vector(8)*0
let fall = vector(8)*0
let tapr = vector(8)*0
let vcv = vector(8)*0
let bad = 0
let target = 4.4
let pb = -1
let pvc = 0
let power = 0
let pdelay = 0

* SWEEP
* Bands are driven in Gray code (band1 band0: 00, 01, 11, 10), as the logic drives them.
* The clock half period of each band exceeds its longest delay, and each
* delay runs from an input edge to the next output edge of the same sense.
* The floating band nodes take one cycle to settle from the operating point,
* and the first pulse can be lost while they do, so the floor is read on the
* second cycle, and each transient ends shortly after its last measured edge.
* Bands 0 to 2 keep a transient for each point. Their open switches leave
* plates floating, and a top read after edges at the floor came out up to
* 21 ps fast there (band 2 fall, ss, -20 C, this bench on the extracted line).
* Band 3 has every plate switched in and reads both points in one transient.
* Its warm-up pulse ends once the slowest floor edge is out (quiet), vc steps
* after the floor's last edge, and the replica bias gets 30 ns to settle
* before the top's cycle. quiet and tail cover the slowest floor and top
* delays of the three corners with margin, and an edge that comes later fails
* its measure.
let settle = 30e-9
let b = 0
while b < 4
  let b1v = vddv*floor(b/2)
  let b0v = vddv*abs(b - 2*floor(b/2) - floor(b/2))
  alter vband0 dc = $&b0v
  alter vband1 dc = $&b1v
  let split = 1
  let width = 12e-9
  let quiet = 12e-9
  let tail = 6e-9
  if b = 1
    let width = 30e-9
    let quiet = 18e-9
    let tail = 9e-9
  end
  if b = 2
    let width = 50e-9
    let quiet = 30e-9
    let tail = 14e-9
  end
  if b = 3
    let split = 0
    let width = 90e-9
    let quiet = 52e-9
    let tail = 26e-9
  end
  let vclo = vddv*0.50
  let vchi = vddv*0.78
  let e1 = 1e-9
  let e1t = e1 + 100e-12
  let high = width
  if split = 0
    let high = quiet
  end
  let e2 = e1t + high
  let e2t = e2 + 100e-12
  let e3 = e2 - 100e-12 + width
  let e3t = e3 + 100e-12
  let e4 = e3t + width
  let e4t = e4 + 100e-12
  let vstep = e4 + quiet
  let vstept = vstep + 1e-9
  let e5 = vstep + settle
  let e5t = e5 + 100e-12
  let e6 = e5t + width
  if split = 0
    let e6 = e5t + settle + tail
  end
  let e6t = e6 + 100e-12
  let i = 0
  while i < npt
    let vcx = vddv*(0.50 + 0.28*i)
    let edge = 2 + i

    * STIMULUS
    if split = 1
      let edge = 2
      let tstop = e4 + quiet
      if i = npt - 1
        let tstop = e4 + tail
      end
      alter @vclk[pwl] = [ 0 0 $&e1 0 $&e1t $&vddv $&e2 $&vddv $&e2t 0 $&e3 0 $&e3t $&vddv $&e4 $&vddv $&e4t 0 ]
      alter @vvc[pwl] = [ 0 $&vcx 1 $&vcx ]
      tran 100p $&tstop
    end
    if split = 0
      if i = 0
        let tstop = e6 + tail
        alter @vclk[pwl] = [ 0 0 $&e1 0 $&e1t $&vddv $&e2 $&vddv $&e2t 0 $&e3 0 $&e3t $&vddv $&e4 $&vddv $&e4t 0 $&e5 0 $&e5t $&vddv $&e6 $&vddv $&e6t 0 ]
        alter @vvc[pwl] = [ 0 $&vclo $&vstep $&vclo $&vstept $&vchi ]
        tran 100p $&tstop
      end
    end

    * MEASURES
    let tr = -1
    let tf = -1
    let dr = -1
    let df = -1
    let dt = -1
    meas tran tr when v(in)=$&half rise=$&edge
    meas tran tf when v(in)=$&half fall=$&edge
    if tr <= 0
      let bad = bad + 1
      let tr = 0
    end
    if tf <= 0
      let bad = bad + 1
      let tf = 0
    end
    meas tran dr trig v(in) val=$&half rise=$&edge targ v(out) val=$&half rise=1 td=$&tr
    meas tran df trig v(in) val=$&half fall=$&edge targ v(out) val=$&half fall=1 td=$&tf
    meas tran dt trig v(in) val=$&half rise=$&edge targ v(tap) val=$&half rise=1 td=$&tr
    if dr <= 0
      let bad = bad + 1
    end
    if df <= 0
      let bad = bad + 1
    end
    if dt <= 0
      let bad = bad + 1
    end
    let k = b*npt + i
    let rise[k] = dr*1e9
    let fall[k] = df*1e9
    let tapr[k] = dt*1e9
    let vcv[k] = vcx
    if split = 1
      destroy
    end
    let i = i + 1
  end
  if split = 0
    destroy
  end
  let b = b + 1
end

* LINE POWER AT 200 MHZ
* The band that the search settles in for a 4.4 ns line (5 ns path less about
* 0.6 ns of fixed path at tt) is the lowest band whose floor reaches it; vc is
* interpolated between the swept points.
setplot const
let b = 3
while b >= 0
  if (rise[b*npt] + fall[b*npt])/2 >= target
    let pb = b
  end
  let b = b - 1
end
if pb < 0
  let pb = 3
end
let pvc = vcv[pb*npt]
let i = 0
while i < npt - 1
  let k = pb*npt + i
  let d0 = (rise[k] + fall[k])/2
  let d1 = (rise[k+1] + fall[k+1])/2
  if d0 >= target
    if d1 < target
      let pvc = vcv[k] + (vcv[k+1] - vcv[k])*(d0 - target)/(d0 - d1)
    end
  end
  let i = i + 1
end
let b1v = vddv*floor(pb/2)
let b0v = vddv*abs(pb - 2*floor(pb/2) - floor(pb/2))
alter vband0 dc = $&b0v
alter vband1 dc = $&b1v
alter @vvc[pwl] = [ 0 $&pvc 1 $&pvc ]
alter @vclk[pulse] = [ 0 $&vddv 1n 100p 100p 2.4n 5n ]
tran 20p 51n
let ipow = 1
meas tran ipow avg i(vline) from=11n to=51n
let tin = -1
let dpow = -1
meas tran tin when v(in)=$&half rise=8
meas tran dpow trig v(in) val=$&half rise=8 targ v(out) val=$&half rise=1 td=$&tin
if ipow >= 0
  let bad = bad + 1
end
if dpow <= 0
  let bad = bad + 1
end
let power = -ipow*vddv*1e3
let pdelay = dpow*1e9
setplot const

if bad > 0
  echo "vcdl: $&bad measures did not run, no figure printed"
  quit 1
end

* FIGURES
let worst = 0
let k = 0
while k < nres
  if abs(rise[k] - fall[k]) > worst
    let worst = abs(rise[k] - fall[k])
  end
  let k = k + 1
end
let duty = worst*1e3

let top = vector(4)*0
let flo = vector(4)*0
let spanv = vector(4)*0
let b = 0
while b < 4
  let kt = b*npt + npt - 1
  let kf = b*npt
  let top[b] = rise[kt]
  if fall[kt] > rise[kt]
    let top[b] = fall[kt]
  end
  let flo[b] = rise[kf]
  if fall[kf] < rise[kf]
    let flo[b] = fall[kf]
  end
  let spanv[b] = (rise[kf] + fall[kf] - rise[kt] - fall[kt])/2
  let b = b + 1
end
let ovmin = 1e3
let b = 0
while b < 3
  let narrow = spanv[b]
  if spanv[b+1] < narrow
    let narrow = spanv[b+1]
  end
  let ov = 100*(flo[b] - top[b+1])/narrow
  if ov < ovmin
    let ovmin = ov
  end
  let b = b + 1
end

let tfmin = 1
let tfmax = 0
let k = 0
while k < nres
  let tf = tapr[k]/rise[k]
  if tf < tfmin
    let tfmin = tf
  end
  if tf > tfmax
    let tfmax = tf
  end
  let k = k + 1
end

let b0top = top[0]
let b3floor = flo[3]
echo "b0_top_ns = $&b0top"
echo "b3_floor_ns = $&b3floor"
echo "overlap_min_pct = $&ovmin"
echo "duty_err_ps = $&duty"
echo "power_mw = $&power"
echo "power_band = $&pb"
echo "power_vc_v = $&pvc"
echo "power_delay_ns = $&pdelay"
echo "tap_frac_min = $&tfmin"
echo "tap_frac_max = $&tfmax"

* PER BAND
* Each band is read at the floor (p0, 0.50 VDD) and the top (p1, 0.78 VDD). The delay gain
* comes from the line tables of the loop benches, never from this chord.
let b = 0
while b < 4
  let tb = top[b]
  let fb = flo[b]
  set bs = "$&b"
  echo "b{$bs}_top_ns = $&tb"
  echo "b{$bs}_floor_ns = $&fb"
  let i = 0
  while i < npt
    let k = b*npt + i
    let dm = (rise[k] + fall[k])/2
    set is = "$&i"
    echo "b{$bs}_p{$is}_ns = $&dm"
    let i = i + 1
  end
  let b = b + 1
end
.endc
.end
