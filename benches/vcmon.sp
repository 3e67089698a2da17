vcmon thresholds and kick on vc

* SUPPLIES
vdd vdd 0 {vdd}
vmon vmon 0 {vdd}

* CLOCK
.include $ROOT/benches/lib/sources.spice
xclk clk 0 clksrc period=20n duty=0.5 delay=10n edge=100p

* CONTROL VOLTAGE
* vc is the loop capacitor of the core, fed through 10 kohm from vlevel plus vsweep. vsweep
* stays at zero for the first 0.4 us, so each kick run only alters vlevel and needs no reset.
* In the sweep vc moves at about 400 mV/us (8 mV a clock) through the floor and inner floor,
* fast to below the inner top, at the same rate through inner top and top, and back the same
* way. Up and down crossings are averaged, so the levels are read to a few mV of the 0.01 of
* VDD that their rows allow.
vlevel level 0 {0.50*vdd}
vsweep ramp level pwl(0 0 0.4u 0 0.45u {-0.03*vdd} 1.0u {0.09*vdd} 1.05u {0.19*vdd}
+ 1.6u {0.31*vdd} 1.75u {0.31*vdd} 2.3u {0.19*vdd} 2.35u {0.09*vdd} 2.9u {-0.03*vdd} 3.0u {-0.05*vdd})
rvc ramp vc 10k
xlf vc 0 lf

* MONITOR
xdut vc clk low high inlow inhigh vpre vmon 0 vcmon

* LOAD
xflow clk low 0 0 vdd vdd qlow sky130_fd_sc_hd__dfxtp_1
xfhigh clk high 0 0 vdd vdd qhigh sky130_fd_sc_hd__dfxtp_1
xfinlow clk inlow 0 0 vdd vdd qinlow sky130_fd_sc_hd__dfxtp_1
xfinhigh clk inhigh 0 0 vdd vdd qinhigh sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(vc) v(level) v(low) v(inlow) v(inhigh) v(high) v(vpre) v(vdd) vmon#branch

* A flag only changes on a clock edge and the level is v(vc) there, so the sweep runs at
* reltol = 3e-4 and reads the levels of reltol = 1e-4 within 0.01 mV. At the default reltol
* the falling inner top level at ff moved by one clock (7.8 mV, this bench, schematic).
option reltol=3e-4
tran 100p 3.0u 0 1n
let half = v(vdd)[0]/2
let supply = v(vdd)[0]
set supply = "$&supply"

* THRESHOLDS
* Each flag changes once on the way up (after 0.5 us) and once on the way down (after 2.8 us).
foreach index 1 2 3 4
  if $index = 1
    set flag = low
  end
  if $index = 2
    set flag = inlow
  end
  if $index = 3
    set flag = inhigh
  end
  if $index = 4
    set flag = high
  end
  let tup = -1
  let tdown = -1
  if $index < 3
    meas tran tup when v($flag)=$&half fall=1 td=0.5u
    meas tran tdown when v($flag)=$&half rise=1 td=1.65u
  else
    meas tran tup when v($flag)=$&half rise=1 td=0.5u
    meas tran tdown when v($flag)=$&half fall=1 td=1.65u
  end
  let frac_up = -1
  let frac_down = -1
  if tup > 0
    meas tran vup find v(vc) at=$&tup
    let frac_up = vup/supply
  end
  if tdown > 0
    meas tran vdown find v(vc) at=$&tdown
    let frac_down = vdown/supply
  end
  let frac = (frac_up + frac_down)/2
  set {$flag}_up = "$&frac_up"
  set {$flag}_down = "$&frac_down"
  set {$flag}_frac = "$&frac"
end
echo "floor_frac_rise = $low_up"
echo "floor_frac_fall = $low_down"
echo "floor_frac = $low_frac"
echo "inner_floor_frac_rise = $inlow_up"
echo "inner_floor_frac_fall = $inlow_down"
echo "inner_floor_frac = $inlow_frac"
echo "inner_top_frac_rise = $inhigh_up"
echo "inner_top_frac_fall = $inhigh_down"
echo "inner_top_frac = $inhigh_frac"
echo "top_frac_rise = $high_up"
echo "top_frac_fall = $high_down"
echo "top_frac = $high_frac"

meas tran vtap avg v(vpre) from=0.2u to=0.4u
let vpre_frac = vtap/supply
echo "vpre_frac = $&vpre_frac"

meas tran imon avg i(vmon) from=0.4u to=3.0u
let power_uw = -imon*supply*1e6
echo "power_uw = $&power_uw"
destroy all

* KICK
* vc rests at each level and the kick is its peak-to-peak over the last 0.15 us, seven clock
* cycles after the start-up has settled. It is read across rvc because the measure keeps
* only about seven digits of v(vc), which is 0.1 uV. reltol is tightened to 1e-5 for these
* runs, which reads the same kick as 1e-6 in a third of the time. The tolerances bound the
* step at the clock edges, so a 1 ns maximum step reads the kick within 1% of a 100 ps one.
option reltol=1e-5 vntol=1e-7
set kickmax = 0
foreach level 0.50 0.56 0.72 0.78
  let rest = $level*$supply
  alter vlevel dc = $&rest
  tran 20p 0.3u 0 1n
  let vkmax = 10
  let vkmin = -10
  let disturb = v(vc) - v(level)
  meas tran vkmax max disturb from=0.15u to=0.3u
  meas tran vkmin min disturb from=0.15u to=0.3u
  let kick = (vkmax - vkmin)*1000
  let percent = $level*100
  echo "kick_at_{$&percent}pct_mv = $&kick"
  if kick gt $kickmax
    set kickmax = "$&kick"
  end
  destroy all
end
echo "kick_mv = $kickmax"
.endc
.end
