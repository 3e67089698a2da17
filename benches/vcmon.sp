vcmon thresholds and kick on vc

* SUPPLIES
vdd vdd 0 {vdd}
vmon vmon 0 {vdd}

* CLOCK
.include $ROOT/benches/lib/sources.spice
xclk clk 0 clksrc period=20n duty=0.5 delay=10n edge=100p

* CONTROL VOLTAGE
* vc is the loop capacitor of the core, fed from a ramp through 10 kohm. The ramp holds at
* vstart for the kick, then moves at about 100 mV/us through the floor and inner floor,
* fast to below the inner top, slowly through inner top and top, and back the same way.
.param vstart=0.50
vramp ramp 0 pwl(0 {vstart*vdd} 0.6u {vstart*vdd} 0.8u {0.47*vdd} 3.0u {0.59*vdd} 3.2u {0.69*vdd}
+ 5.4u {0.81*vdd} 5.7u {0.81*vdd} 7.9u {0.69*vdd} 8.1u {0.59*vdd} 10.3u {0.47*vdd} 10.6u {0.45*vdd})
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
option reltol=1e-4
tran 20p 10.6u 0 200p
let half = v(vdd)[0]/2
let supply = v(vdd)[0]

* THRESHOLDS
* Each flag changes once on the way up (after 0.7 us) and once on the way down (after 5.7 us).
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
    meas tran tup when v($flag)=$&half fall=1 td=0.7u
    meas tran tdown when v($flag)=$&half rise=1 td=5.7u
  else
    meas tran tup when v($flag)=$&half rise=1 td=0.7u
    meas tran tdown when v($flag)=$&half fall=1 td=5.7u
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

meas tran vtap avg v(vpre) from=0.2u to=0.6u
let vpre_frac = vtap/supply
echo "vpre_frac = $&vpre_frac"

meas tran imon avg i(vmon) from=0.6u to=10.6u
let power_uw = -imon*supply*1e6
echo "power_uw = $&power_uw"

* KICK
* vc held at each threshold, peak-to-peak over the last 0.4 us. reset drops the options,
* so the tight tolerances are set again for every level.
set kickmax = 0
foreach level 0.50 0.56 0.72 0.78
  alterparam vstart=$level
  reset
  option reltol=1e-6 vntol=1e-8
  tran 20p 0.6u 0 100p
  meas tran vkmax max v(vc) from=0.2u to=0.6u
  meas tran vkmin min v(vc) from=0.2u to=0.6u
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
