lockwin early, late and harmonic flags with ref and fb driven and loaded as in the core
.include $ROOT/benches/lib/detector_inputs.spice
.param edge=100p

* SUPPLY
vdd vdd 0 {vdd}

* SOURCES
* CKIN and CK_FB each come through 50 ohm and the core's own receiver side, so LOCKWIN sees ref
* and fb with the edges and loads of the core. CK_FB is a PWL so that every edge has its own
* offset, and the tap runs through a kit clock buffer. The waveforms are set from the control
* section.
vck sck 0 pulse({vdd} 0 1.95n {edge} {edge} 2.4n 5n)
rck sck ckin 50
vfb sfb 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0 4.4n 0 4.5n {vdd})
rfb sfb ck_fb 50
vtap stap 0 pulse(0 {vdd} 3.7n {edge} {edge} 2.4n 5n)
rtap stap stapr 50
xbtap stapr 0 0 vdd vdd tap sky130_fd_sc_hd__clkbuf_1

* WINDOW
* The detector is enabled, as in lock, and its outputs are left open, since the pump's switches do
* not load ref or fb.
xin ckin ck_fb ref fb vdd 0 detector_inputs
xpfd ref fb vdd up upb dn dnb vdd 0 pfd
xdut ref fb tap early late harm vdd 0 lockwin

.control
set num_threads=1
option method=trap klu
let supply = @vdd[dc]
let half = supply/2
set vsup = "$&supply"
set vhalf = "$&half"

* fixed path from the line output back to fb, by corner supply
let fpath = 0.6e-9
if supply lt 1.75
  let fpath = 0.8e-9
end
if supply gt 1.85
  let fpath = 0.45e-9
end
set fixed = "$&fpath"
destroy all

* INPUT SKEW OF ALIGNED PINS
* CKIN and CK_FB fall together, and fb less ref at LOCKWIN's inputs is read on the third edge.
* Every later case places CK_FB by this figure, so its skews are those at LOCKWIN's inputs.
save ref fb
alter @vck[pulse] = [ $vsup 0 1.95e-9 100e-12 100e-12 2.4e-9 5e-9 ]
alter @vfb[pwl] = [ 0 $vsup 1.95e-9 $vsup 2.05e-9 0 4.4e-9 0 4.5e-9 $vsup 6.95e-9 $vsup 7.05e-9 0 9.4e-9 0 9.5e-9 $vsup 11.95e-9 $vsup 12.05e-9 0 14.4e-9 0 14.5e-9 $vsup ]
tran 10p 14n 0 20p
meas tran tref when v(ref)=$vhalf rise=3
meas tran tfb when v(fb)=$vhalf rise=3
let aligned = tfb - tref
set aligned = "$&aligned"
let aligned_ps = aligned*1e12
echo "aligned_skew_ps = $&aligned_ps"
destroy all

* WINDOW EDGES
* Bisection on the fb skew at LOCKWIN's inputs at 200 MHz, 50% duty, one-period lock, with the
* flag read after the second ref edge. Early and late keep separate runs, because a flag edge
* moved by up to 7 ps when the edges before it had fb on the other side. Keep the 20 ps maximum
* step and trtol = 7. Each search spans 400 ps, and an edge that ends at either end of its span
* counts as a window error.
save early late harm
set werr = 0
option trtol=7
alter @vck[pulse] = [ $vsup 0 1.95e-9 100e-12 100e-12 2.4e-9 5e-9 ]
alter @vtap[pulse] = [ 0 $vsup 3.7e-9 100e-12 100e-12 2.4e-9 5e-9 ]
foreach side -1 1
  set lo = -150
  set hi = 250
  if $side lt 0
    set lo = -250
    set hi = 150
  end
  let span_lo = $lo
  let span_hi = $hi
  repeat 9
    let mid = ($lo + $hi)/2
    let fall = 1.95e-9 + mid*1e-12 - $aligned
    let bottom = fall + 100e-12
    let rise = bottom + 2.3e-9
    let top = rise + 100e-12
    let fall2 = fall + 5e-9
    let bottom2 = bottom + 5e-9
    let rise2 = rise + 5e-9
    let top2 = top + 5e-9
    alter @vfb[pwl] = [ 0 $vsup $&fall $vsup $&bottom 0 $&rise 0 $&top $vsup $&fall2 $vsup $&bottom2 0 $&rise2 0 $&top2 $vsup ]
    tran 20p 8.4n 0 20p
    if $side lt 0
      meas tran vflag find v(early) at=8.3n
      let inside = vflag lt $vhalf
    else
      meas tran vflag find v(late) at=8.3n
      let inside = vflag lt $vhalf
    end
    * inside the window the flag is clear: the early edge lies below, the late edge above
    let below = inside
    if $side gt 0
      let below = 1 - inside
    end
    if below gt 0
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  let edge_ps = ($lo + $hi)/2
  if (edge_ps lt span_lo + 1) | (edge_ps gt span_hi - 1)
    echo "window edge $side at the end of its search span"
    let wsum = $werr + 1
    set werr = "$&wsum"
  end
  if $side lt 0
    let early_edge = edge_ps
  else
    let late_edge = edge_ps
  end
end

* LOCK CASES
* ckin falls at 2 ns + k*T, so ref, fb and the line input rise there and stay high while CKIN
* is low. tap rises 0.4*L after the line input and falls 0.4*L after its falling edge. One run
* covers three fb skews after a warm-up edge, each on one ref edge with the skew before it on the
* other side, and the flags are read half a period after each. The warm-up is needed because tap
* is not yet periodic at the first edge.
* These runs only read flags, so they use trtol = 1 and a 100 ps maximum step.
option trtol=1
set herr = 0
foreach period 10e-9 5e-9
  foreach dty 0.45 0.5 0.55
    foreach lk 1 2
      let low = (1-$dty)*$period
      let line = $lk*$period - $fixed
      let ckw = low - 100e-12
      let fbw = low - 100e-12
      let tapd = 2e-9 + 0.4*line
      alter @vck[pulse] = [ $vsup 0 1.95e-9 100e-12 100e-12 $&ckw $period ]
      alter @vtap[pulse] = [ 0 $vsup $&tapd 100e-12 100e-12 $&ckw $period ]

      * fb skews at LOCKWIN's inputs: edge 1 aligned, 2 early, 3 late, 4 aligned
      set points = ( 0 $vsup )
      let slot = 0
      foreach skew 0 -100e-12 100e-12 0
        let fall = 1.95e-9 + slot*$period + $skew - $aligned
        let bottom = fall + 100e-12
        let rise = bottom + fbw
        let top = rise + 100e-12
        set points = ( $points $&fall $vsup $&bottom 0 $&rise 0 $&top $vsup )
        let slot = slot + 1
      end
      alter @vfb[pwl] = [ $points ]

      let tstop = 2.1e-9 + 3.5*$period
      tran 20p $&tstop 0 100p
      let pair = 1
      foreach skew -100e-12 100e-12 0
        let tread = 2e-9 + (pair + 0.5)*$period
        meas tran vearly find v(early) at=$&tread
        meas tran vlate find v(late) at=$&tread
        meas tran vharm find v(harm) at=$&tread
        let eh = vearly gt $vhalf
        let lh = vlate gt $vhalf
        let hh = vharm gt $vhalf
        let wantharm = $lk gt 1
        let wantearly = $skew lt 0
        let wantlate = $skew gt 0
        let hbad = hh ne wantharm
        let wbad = (eh ne wantearly) + (lh ne wantlate)
        let hsum = $herr + hbad
        let wsum = $werr + wbad
        set herr = "$&hsum"
        set werr = "$&wsum"
        if hbad gt 0
          echo "wrong harm at period $period duty $dty lock $lk skew $skew"
        end
        if wbad gt 0
          echo "wrong window at period $period duty $dty lock $lk skew $skew"
        end
        let pair = pair + 1
      end
      destroy all
    end
  end
end
let window = late_edge - early_edge
echo "harm_errors = $herr"
echo "window_errors = $werr"
echo "early_edge_ps = $&early_edge"
echo "late_edge_ps = $&late_edge"
echo "window_ps = $&window"
.endc
.end
