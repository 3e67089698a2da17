refmon timeout and recovery with the reference stopped and restarted
.param edge=100p

* SUPPLIES
vdd vdd 0 {vdd}
vmon vmon 0 {vdd}

* REFERENCE
* A pulse through 50 ohm is gated by a kit AND-OR gate: ven low stops the edges with ref low,
* vhold high stops them with ref high. A kit clock buffer stands for the core's buf.
vclk sclk 0 pulse(0 {vdd} 1n {edge} {edge} 4.9n 10n)
rclk sclk clk 50
ven en 0 pulse({vdd} 0 308.5n {edge} {edge} 200n 1)
vhold hold 0 0
xgate clk en hold 0 0 vdd vdd gated sky130_fd_sc_hd__a21o_1
xbuf gated 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* MONITOR
xdut ref present vmon 0 refmon

* LOAD
* present clears the lock flag and holds the sequencer in reset
xl1 clk vdd present 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xl2 clk vdd present 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply/2
set vsup = "$&supply"
set vhalf = "$&half"
destroy all
set drops = 0
save ref present

* RUNS
* Edges stop 10.75 periods after the first, for 200 ns, and run for 10 periods after the
* restart. The run at 100 MHz stopping high is the third. Every edge clears the timer ramp, so
* from the third period on the cycles repeat (ramp peak within 15 uV from period 3 to 29 at
* tt, this bench, schematic), and the false-drop windows need no more periods than these.
foreach case 1 2 3
  if $case eq 1
    let period = 10e-9
  end
  if $case eq 2
    let period = 5e-9
  end
  if $case eq 3
    let period = 10e-9
  end
  let highw = period/2 - 100e-12
  let tstop = 1e-9 + 10.75*period
  let tstart = tstop + 200e-9
  let tend = tstart + 10*period
  alter @vclk[pulse] = [ 0 $vsup 1e-9 100e-12 100e-12 $&highw $&period ]
  if $case eq 3
    alter @ven[pulse] = [ $vsup $vsup 0 100e-12 100e-12 1e-6 2e-6 ]
    alter @vhold[pulse] = [ 0 $vsup $&tstop 100e-12 100e-12 200e-9 2e-6 ]
  else
    alter @ven[pulse] = [ $vsup 0 $&tstop 100e-12 100e-12 200e-9 2e-6 ]
    alter @vhold[pulse] = [ 0 0 0 100e-12 100e-12 200e-9 2e-6 ]
  end
  set per = "$&period"
  set ts = "$&tstop"
  set tr = "$&tstart"
  set te = "$&tend"
  * At a 100 ps maximum step the recovery moved by up to 24 ps, at 70 ps by under 6 ps.
  tran 20p $te 0 70p

  * last edge before the stop, first edge after the restart
  let tfirst = 1e-9
  let tlastedge = -1
  let tnext = -1
  let tfall = -1
  let trise = -1
  let tpre = tstop - period
  set tp = "$&tpre"
  if $case eq 3
    let tpre = tstop - 100e-12
  end
  set tl = "$&tpre"
  meas tran tlastedge when v(ref)=$vhalf rise=1 td=$tl
  meas tran tnext when v(ref)=$vhalf rise=1 td=$tr
  meas tran tfall when v(present)=$vhalf fall=1 td=$tp
  meas tran trise when v(present)=$vhalf rise=1 td=$ts
  let timeout = (tfall - tlastedge)*1e9
  let recover = (trise - tnext)*1e9
  if tfall lt 0
    let timeout = -1
  end
  if trise lt 0
    let recover = -1
  end

  * false drops: present falling while edges run, after the first three periods
  let early = 1e-9 + 3*period
  let late = tstart + 3*period
  set te1 = "$&early"
  set tl1 = "$&late"
  meas tran low1 min v(present) from=$te1 to=$tp
  meas tran low2 min v(present) from=$tl1 to=$te
  let count = $drops + (low1 lt $vhalf) + (low2 lt $vhalf)
  set drops = "$&count"

  if $case eq 1
    echo "timeout_ns = $&timeout"
    echo "recover_ns = $&recover"
  end
  if $case eq 2
    echo "timeout_200_ns = $&timeout"
    echo "recover_200_ns = $&recover"
  end
  if $case eq 3
    echo "timeout_high_ns = $&timeout"
    echo "recover_high_ns = $&recover"
  end
  destroy all
end
echo "false_drops = $drops"
.endc
.end
