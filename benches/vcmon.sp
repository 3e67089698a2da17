vcmon thresholds and kick on vc

* SUPPLIES
vdd vdd 0 {vdd}
vmon vmon 0 {vdd}

* CLOCK
.include $ROOT/benches/lib/sources.spice
xclk clk 0 clksrc period=20n duty=0.5 delay=10n edge=100p

* CONTROL VOLTAGE
* vc is the loop capacitor of the core, fed from a ramp through 10 kohm. The ramp holds at
* vstart for the kick, then moves at about 100 mV/us through each threshold, up and then
* down, with fast moves in between.
.param vstart=0.50
vramp ramp 0 pwl(0 {vstart*vdd} 0.6u {vstart*vdd} 0.8u {0.47*vdd} 1.9u {0.53*vdd}
+ 2.2u {0.75*vdd} 3.3u {0.81*vdd} 3.6u {0.81*vdd} 4.7u {0.75*vdd} 5.0u {0.53*vdd} 6.1u {0.47*vdd} 6.4u {0.45*vdd})
rvc ramp vc 10k
xlf vc 0 lf

* MONITOR
xdut vc clk low high vmon 0 vcmon

* LOAD
xflow clk low 0 0 vdd vdd qlow sky130_fd_sc_hd__dfxtp_1
xfhigh clk high 0 0 vdd vdd qhigh sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
option reltol=1e-4
tran 20p 6.4u 0 200p
let half = v(vdd)[0]/2
let supply = v(vdd)[0]

* THRESHOLDS
let tlowfall = -1
let tlowrise = -1
let thighrise = -1
let thighfall = -1
meas tran tlowfall when v(low)=$&half fall=1 td=0.7u
meas tran tlowrise when v(low)=$&half rise=1 td=3.6u
meas tran thighrise when v(high)=$&half rise=1 td=0.7u
meas tran thighfall when v(high)=$&half fall=1 td=3.6u

let floor_frac_rise = -1
let floor_frac_fall = -1
let top_frac_rise = -1
let top_frac_fall = -1
if tlowfall > 0
  meas tran vlowfall find v(vc) at=$&tlowfall
  let floor_frac_rise = vlowfall/supply
end
if tlowrise > 0
  meas tran vlowrise find v(vc) at=$&tlowrise
  let floor_frac_fall = vlowrise/supply
end
if thighrise > 0
  meas tran vhighrise find v(vc) at=$&thighrise
  let top_frac_rise = vhighrise/supply
end
if thighfall > 0
  meas tran vhighfall find v(vc) at=$&thighfall
  let top_frac_fall = vhighfall/supply
end
let floor_frac = (floor_frac_rise+floor_frac_fall)/2
let top_frac = (top_frac_rise+top_frac_fall)/2

meas tran imon avg i(vmon) from=0.6u to=6.4u
let power_uw = -imon*supply*1e6
echo "floor_frac_rise = $&floor_frac_rise"
echo "floor_frac_fall = $&floor_frac_fall"
echo "floor_frac = $&floor_frac"
echo "top_frac_rise = $&top_frac_rise"
echo "top_frac_fall = $&top_frac_fall"
echo "top_frac = $&top_frac"
echo "power_uw = $&power_uw"

* KICK
* vc held at each threshold with tight tolerances, peak-to-peak over the last 0.4 us
option reltol=1e-6 vntol=1e-8
tran 20p 0.6u 0 100p
meas tran vfmax max v(vc) from=0.2u to=0.6u
meas tran vfmin min v(vc) from=0.2u to=0.6u
let kick_floor_mv = (vfmax-vfmin)*1000
echo "kick_floor_mv = $&kick_floor_mv"
set kickfloor = "$&kick_floor_mv"
alterparam vstart=0.78
reset
tran 20p 0.6u 0 100p
meas tran vtmax max v(vc) from=0.2u to=0.6u
meas tran vtmin min v(vc) from=0.2u to=0.6u
let kick_top_mv = (vtmax-vtmin)*1000
let kick_mv = $kickfloor
if kick_top_mv gt kick_mv
  let kick_mv = kick_top_mv
end

echo "kick_top_mv = $&kick_top_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
