div4 divide by four from a buffered clock
.param edge=100p

* SUPPLIES
* The divider supply ramps up in 2 ns at the start of every run, so each run also checks
* that the divider starts without a reset.
vdd vdd 0 {vdd}
vdiv vdiv 0 pwl(0 0 2n {vdd})

* CLOCK
* Pulse through 50 ohm into a kit clock buffer, the drive of the core's buf.
vsrc src 0 pulse(0 {vdd} 3n {edge} {edge} 2.4n 5n)
rsrc src srcr 50
xdrv srcr 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* DIVIDER
xdut clk out vdiv 0 div4

* LOAD
* clk_logic goes to the logic flip-flops and the two VCMON latches.
xload1 out 0 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xload4 out 0 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f $ estimated wire load

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply/2
set vsup = "$&supply"
set vhalf = "$&half"
destroy all
save clk out vdiv#branch

* RUNS
* 22 input periods each. Output figures come from four output periods after the
* second rising edge of out, when the divider has settled. The sixth rising edge of out
* comes 19 to 20 input periods after the first input edge at tt, and the last input edge
* measured is the 22nd.
foreach period 5e-9 10e-9 4e-9
  let highw = $period/2 - 100e-12
  alter @vsrc[pulse] = [ 0 $vsup 3e-9 100e-12 100e-12 $&highw $period ]
  let tstop = 3e-9 + 22*$period
  * Keep the 20 ps maximum step. The ratio comes from edge times, so its last digits follow
  * the time grid, and a 400 ps step read 3.99994. At 30 ps the duty cycle moved by 8 ps at ff.
  tran 10p $&tstop 0 20p

  meas tran tin trig v(clk) val=$vhalf rise=6 targ v(clk) val=$vhalf rise=22
  meas tran trise1 when v(out)=$vhalf rise=2
  meas tran trise2 when v(out)=$vhalf rise=3
  meas tran tout trig v(out) val=$vhalf rise=2 targ v(out) val=$vhalf rise=6
  meas tran tfall when v(out)=$vhalf fall=1 td=$&trise1
  let ratio = tout/4/(tin/16)
  let duty = (tfall - trise1)/(trise2 - trise1)*100
  let tend = trise1 + tout
  meas tran idiv avg i(vdiv) from=$&trise1 to=$&tend
  let power = -idiv*$vsup*1e6

  if $period eq 5e-9
    echo "ratio = $&ratio"
    echo "duty_pct = $&duty"
    echo "power_uw = $&power"
  end
  if $period eq 10e-9
    echo "ratio_100 = $&ratio"
    echo "duty_pct_100 = $&duty"
    echo "power_uw_100 = $&power"
  end
  if $period eq 4e-9
    echo "ratio_250 = $&ratio"
    echo "duty_pct_250 = $&duty"
    echo "power_uw_250 = $&power"
  end
  destroy all
end
.endc
.end
