bias testbench: output current, start-up from a supply ramp, shutdown

* SUPPLIES
* vdd feeds only the bias and pump measured at the corner, so its current is theirs.
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
vramp vddr 0 pwl(0 0 1u {vdd})
ven en 0 {vdd}
venr enr vddr 0
voff enoff 0 0

* ON AT THE CORNER
* Each bias drives its load, the pump's NMOS diode, through an ammeter.
xbias en ib vdd 0 bias
vmeas ib ibl 0
xcp 0 vdd 0 vdd vcp 0 0 ibl vdd 0 cp
vvc vcp 0 {0.64*vdd}

* START-UP FROM A SUPPLY RAMP
rgate enr enrg 1k
xbiasr enrg ibr vddr 0 bias
vmeasr ibr ibrl 0
xcpr 0 vddr 0 vddr vcpr 0 0 ibrl vddr 0 cp
vvcr vcpr 0 pwl(0 0 1u {0.64*vdd})

* ENABLE FROM OFF
* Supply steady, en rises at 0.5 us as the sequencer releases it.
venp enps 0 pwl(0 0 0.5u 0 0.5001u {vdd})
renp enps enpg 1k
xbiase enpg ibe vddx 0 bias
vmease ibe ibel 0
xcpe 0 vddx 0 vddx vcpe 0 0 ibel vddx 0 cp
vvce vcpe 0 {0.64*vdd}

* OFF
xbiaso enoff ibo vddx 0 bias
vmeaso ibo ibol 0
xcpo 0 vddx 0 vddx vcpo 0 0 ibol vddx 0 cp
vvco vcpo 0 {0.64*vdd}

.control
set num_threads=1
option method=trap

op
let ibias_ua = i(vmeas)*1e6
let off_na = i(vmeaso)*1e9
let supply_ua = -i(vdd)*1e6
echo "ibias_ua = $&ibias_ua"
echo "off_na = $&off_na"
echo "bias_and_pump_supply_ua = $&supply_ua"
set ibias_op = $&ibias_ua

tran 1n 3u
let ir = i(vmeasr)*1e6
let rampend = -1
let tstart = -1
meas tran rampend avg ir from=2.5u to=3u
let half = 0.5*$ibias_op
meas tran tstart when ir=half rise=1
let tstart_us = tstart*1e6
let started = 0
if rampend > 0.9*$ibias_op
  if $ibias_op > 4
    let started = 1
  end
end
echo "startup_final_ua = $&rampend"
echo "startup_time_us = $&tstart_us"
echo "started = $&started"
let startup_err_pct = (rampend - $ibias_op)/$ibias_op*100
echo "startup_error_pct = $&startup_err_pct"

let ie = i(vmease)*1e6
let enend = -1
let tenable = -1
meas tran enend avg ie from=2.5u to=3u
meas tran tenable when ie=half rise=1
let enable_time_ns = (tenable - 0.5e-6)*1e9
let enabled = 0
if enend > 0.9*$ibias_op
  if $ibias_op > 4
    let enabled = 1
  end
end
echo "enable_final_ua = $&enend"
echo "enable_time_ns = $&enable_time_ns"
echo "enabled = $&enabled"
.endc
.end
