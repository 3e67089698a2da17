lockwin early, late and harmonic flags against constructed loop waveforms
.param edge=100p

* SUPPLIES
vdd vdd 0 {vdd}
vwin vwin 0 {vdd}

* SOURCES
* Each source runs through 50 ohm and a kit clock buffer, so all three nets have real edges.
* The waveforms are set case by case from the control section. fb is a PWL so that every
* ref edge can have its own fb offset.
vref sref 0 pulse(0 {vdd} 2n {edge} {edge} 2.4n 5n)
vfb sfb 0 pwl(0 0 2n 0 2.1n {vdd} 4.4n {vdd} 4.5n 0)
vtap stap 0 pulse(0 {vdd} 3.7n {edge} {edge} 2.4n 5n)
rref sref srefr 50
rfb sfb sfbr 50
rtap stap stapr 50
xbref srefr 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_1
xbfb sfbr 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_1
xbtap stapr 0 0 vdd vdd tap sky130_fd_sc_hd__clkbuf_1

* WINDOW
xdut ref fb tap early late harm vwin 0 lockwin

* LOADS
* PFD flip-flop clocks on ref and fb, synchronizers on the flags
xpref ref vdd vdd 0 0 vdd vdd upq sky130_fd_sc_hd__dfrtp_1
xpfb fb vdd vdd 0 0 vdd vdd dnq sky130_fd_sc_hd__dfrtp_1
xsearly ref early 0 0 vdd vdd searly sky130_fd_sc_hd__dfxtp_1
xslate ref late 0 0 vdd vdd slate sky130_fd_sc_hd__dfxtp_1
xsharm ref harm 0 0 vdd vdd sharm sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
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
save early late harm

* LOCK CASES
* ref rises at 2 ns + k*T and stands for the line input. ck_rx, and so ref, fb and the
* line input, are high while CKIN is low. tap rises 0.4*L after the line input and falls
* 0.4*L after its falling edge. One run covers the three fb offsets, each on two ref edges,
* and the flags are read half a period after the second edge of each pair. The first edge
* is a warm-up because tap is not yet periodic there.
* These runs only read flags, so they use trtol = 1 and a 100 ps maximum step. With those
* settings the bisection below finds the same edges at 50 and 100 ps steps (tt, this bench,
* schematic). They lie
* within 2.4 ps of its own edges at tt and ff and within 6.3 ps at ss (late edge, 53.5
* against 59.8 ps), and every edge stays at least 19 ps from the nearest offset read here.
option trtol=1
set herr = 0
set werr = 0
foreach period 10e-9 5e-9
  foreach dty 0.45 0.5 0.55
    foreach lk 1 2
      let high = (1-$dty)*$period
      let line = $lk*$period - $fixed
      let refw = high - 100e-12
      let fbw = high - 200e-12
      let tapd = 2e-9 + 0.4*line
      alter @vref[pulse] = [ 0 $vsup 2e-9 100e-12 100e-12 $&refw $period ]
      alter @vtap[pulse] = [ 0 $vsup $&tapd 100e-12 100e-12 $&refw $period ]

      * fb pulses: edges 1 and 2 early, 3 and 4 late, 5 and 6 aligned
      set points = ( 0 0 )
      let slot = 0
      foreach off -100e-12 -100e-12 100e-12 100e-12 0 0
        let rise = 2e-9 + slot*$period + $off
        let top = rise + 100e-12
        let drop = top + fbw
        let bottom = drop + 100e-12
        set points = ( $points $&rise 0 $&top $vsup $&drop $vsup $&bottom 0 )
        let slot = slot + 1
      end
      alter @vfb[pwl] = [ $points ]

      let tstop = 2.1e-9 + 5.5*$period
      tran 20p $&tstop 0 100p
      let pair = 1
      foreach off -100e-12 100e-12 0
        let tread = 2e-9 + (2*pair - 0.5)*$period
        meas tran vearly find v(early) at=$&tread
        meas tran vlate find v(late) at=$&tread
        meas tran vharm find v(harm) at=$&tread
        let eh = vearly gt $vhalf
        let lh = vlate gt $vhalf
        let hh = vharm gt $vhalf
        let wantharm = $lk gt 1
        let wantearly = $off lt 0
        let wantlate = $off gt 0
        let hbad = hh ne wantharm
        let wbad = (eh ne wantearly) + (lh ne wantlate)
        let hsum = $herr + hbad
        let wsum = $werr + wbad
        set herr = "$&hsum"
        set werr = "$&wsum"
        if hbad gt 0
          echo "wrong harm at period $period duty $dty lock $lk offset $off"
        end
        if wbad gt 0
          echo "wrong window at period $period duty $dty lock $lk offset $off"
        end
        let pair = pair + 1
      end
      destroy all
    end
  end
end
echo "harm_errors = $herr"
echo "window_errors = $werr"

* WINDOW EDGES
* Bisection on the fb offset at 200 MHz, 50% duty, one-period lock, with the flag read after
* the second ref edge. Early and late keep separate runs, because a flag edge moved by up to
* 7 ps when the edges before it had fb on the other side. Keep the 20 ps maximum step and the
* default trtol, since at 100 ps both edges moved by 11 to 15 ps. The flags are settled 1.3 ns
* after the second ref edge, so each run stops there.
option trtol=7
alter @vref[pulse] = [ 0 $vsup 2e-9 100e-12 100e-12 2.4e-9 5e-9 ]
alter @vtap[pulse] = [ 0 $vsup 3.7e-9 100e-12 100e-12 2.4e-9 5e-9 ]
foreach side -1 1
  set lo = 0
  set hi = 200
  repeat 8
    let mid = ($lo + $hi)/2
    let rise = 2e-9 + $side*mid*1e-12
    let top = rise + 100e-12
    let drop = top + 2.3e-9
    let bottom = drop + 100e-12
    let rise2 = rise + 5e-9
    let top2 = top + 5e-9
    let drop2 = drop + 5e-9
    let bottom2 = bottom + 5e-9
    alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $vsup $&drop $vsup $&bottom 0 $&rise2 0 $&top2 $vsup $&drop2 $vsup $&bottom2 0 ]
    tran 20p 8.4n 0 20p
    if $side lt 0
      meas tran vearly find v(early) at=8.3n
      let flag = vearly
    else
      meas tran vlate find v(late) at=8.3n
      let flag = vlate
    end
    if flag gt $vhalf
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  let edge_ps = ($lo + $hi)/2
  if $side lt 0
    let early_ps = edge_ps
  else
    let late_ps = edge_ps
  end
end
let window_ps = early_ps + late_ps
echo "early_ps = $&early_ps"
echo "late_ps = $&late_ps"
echo "window_ps = $&window_ps"
.endc
.end
