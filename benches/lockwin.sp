lockwin early, late and harmonic flags against constructed loop waveforms
.param edge=100p

* SUPPLIES
vdd vdd 0 {vdd}
vwin vwin 0 {vdd}

* SOURCES
* Each source runs through 50 ohm and a kit clock buffer, so all three nets have real edges.
* The pulses are set case by case from the control section.
vref sref 0 pulse(0 {vdd} 2n {edge} {edge} 2.4n 5n)
vfb sfb 0 pulse(0 {vdd} 2n {edge} {edge} 2.3n 5n)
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
op
let supply = v(vdd)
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

* LOCK CASES
* ref rises at 2 ns + k*T and stands for the line input. ck_rx, and so ref, fb and the
* line input, are high while CKIN is low. tap rises 0.4*L after the line input and falls
* 0.4*L after its falling edge. Flags are read half a period after the fourth edge.
set herr = 0
set werr = 0
foreach period 10e-9 5e-9
  foreach dty 0.45 0.5 0.55
    foreach lk 1 2
      foreach off -100e-12 100e-12 0
        let high = (1-$dty)*$period
        let line = $lk*$period - $fixed
        let refw = high - 100e-12
        let fbw = high - 200e-12
        let fbd = 2e-9 + $off
        let tapd = 2e-9 + 0.4*line
        alter @vref[pulse] = [ 0 $vsup 2e-9 100e-12 100e-12 $&refw $period ]
        alter @vfb[pulse] = [ 0 $vsup $&fbd 100e-12 100e-12 $&fbw $period ]
        alter @vtap[pulse] = [ 0 $vsup $&tapd 100e-12 100e-12 $&refw $period ]
        let tread = 2e-9 + 3.5*$period
        let tstop = 2e-9 + 4*$period
        tran 20p $&tstop 0 20p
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
        destroy all
      end
    end
  end
end
echo "harm_errors = $herr"
echo "window_errors = $werr"

* WINDOW EDGES
* Bisection on the fb offset at 200 MHz, 50% duty, one-period lock.
alter @vref[pulse] = [ 0 $vsup 2e-9 100e-12 100e-12 2.4e-9 5e-9 ]
alter @vtap[pulse] = [ 0 $vsup 3.7e-9 100e-12 100e-12 2.4e-9 5e-9 ]
set lo = 0
set hi = 200
repeat 8
  let mid = ($lo + $hi)/2
  let fbd = 2e-9 - mid*1e-12
  alter @vfb[pulse] = [ 0 $vsup $&fbd 100e-12 100e-12 2.3e-9 5e-9 ]
  tran 20p 22n 0 20p
  meas tran vearly find v(early) at=19.5n
  if vearly gt $vhalf
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let early_ps = ($lo + $hi)/2
echo "early_ps = $&early_ps"
set early = "$&early_ps"

set lo = 0
set hi = 200
repeat 8
  let mid = ($lo + $hi)/2
  let fbd = 2e-9 + mid*1e-12
  alter @vfb[pulse] = [ 0 $vsup $&fbd 100e-12 100e-12 2.3e-9 5e-9 ]
  tran 20p 22n 0 20p
  meas tran vlate find v(late) at=19.5n
  if vlate gt $vhalf
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let late_ps = ($lo + $hi)/2
echo "late_ps = $&late_ps"
let window_ps = $early + late_ps
echo "window_ps = $&window_ps"
.endc
.end
