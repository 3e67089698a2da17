cp testbench: up and down currents across the vc window, preset, leakage

vdd vdd 0 {vdd}
vsw vsw 0 {0.64*vdd}

* LOGIC LEVELS
rhi hi vdd 1k
rlo lo 0 1k

* UP ON
xbu hi ibu vdd 0 bias
xcpu hi lo lo hi vcu lo ibu vdd 0 cp
vmu vsw vcu 0

* DOWN ON
xbd hi ibd vdd 0 bias
xcpd lo hi hi lo vcd lo ibd vdd 0 cp
vmd vsw vcd 0

* BOTH OFF
xbo hi ibo vdd 0 bias
xcpo lo hi lo hi vco lo ibo vdd 0 cp
vmo vsw vco 0

* PRESET
* The loop capacitor starts at the floor and preset rises at 5 ns.
xbp hi ibp vdd 0 bias
vpre prs 0 pulse(0 {vdd} 5n 100p 100p 40n 100n)
rpre prs pre 1k
xcpp lo hi lo hi pvc pre ibp vdd 0 cp
xlfp pvc 0 lf
.ic v(pvc)={0.5*vdd}

* REPLICA LOOP STEP
* vc steps by 0.1 V at 40 ns with both switches off. The replica must follow
* without overshoot, which would show a ringing amplifier loop.
xbs hi ibs vdd 0 bias
xcps lo hi lo hi vcs lo ibs vdd 0 cp
vstep vcs 0 pwl(0 {0.6*vdd} 40n {0.6*vdd} 41n {0.6*vdd + 0.1})

* LOOP CAPACITOR
vlf lfv 0 pwl(0 0.9 20n 0.9 30n 1.4)
xlf lfv 0 lf

.control
set num_threads=1
option method=trap

* CURRENTS ACROSS THE WINDOW
* One operating point per level. A swept .dc loses convergence near 0.77*VDD at
* ff and 85 C and leaves one bad point, so every level is solved on its own.
op
let vsupply = v(vdd)
set vdd_value = $&vsupply
let vtop = 0.78*$vdd_value
set vtop = $&vtop
set worst = 0
foreach fraction 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.77 0.78
  let level = $fraction*$vdd_value
  alter vsw = $&level
  op
  let iu = -i(vmu)*1e6
  let id = i(vmd)*1e6
  let io = -i(vmo)*1e9
  let mm = (iu - id)/(0.5*(iu + id))*100
  let size = abs(mm)
  if size > $worst
    set worst = $&size
  end
  if $fraction = 0.50
    echo "iup_floor_ua = $&iu"
    echo "idn_floor_ua = $&id"
    echo "mismatch_floor_pct = $&mm"
    echo "leak_floor_na = $&io"
  end
  if $fraction = 0.64
    echo "iup_mid_ua = $&iu"
    echo "idn_mid_ua = $&id"
    echo "mismatch_mid_pct = $&mm"
    echo "leak_mid_na = $&io"
  end
  if $fraction = 0.78
    echo "iup_top_ua = $&iu"
    echo "idn_top_ua = $&id"
    echo "mismatch_top_pct = $&mm"
    echo "leak_top_na = $&io"
  end
  destroy all
end
echo "mismatch_worst_pct = $worst"

* PRESET AND LOOP CAPACITOR
tran 10p 60n 0 20p
let ttop = -1
let tfull = -1
meas tran ttop when v(pvc)=$vtop rise=1
let v95 = 0.95*$vdd_value
meas tran tfull when v(pvc)=v95 rise=1
let preset_top_ns = (ttop - 5.05e-9)*1e9
let preset_95_ns = (tfull - 5.05e-9)*1e9
echo "preset_to_top_ns = $&preset_top_ns"
echo "preset_to_95pct_ns = $&preset_95_ns"
meas tran vend find v(pvc) at=44n
echo "preset_final_v = $&vend"
meas tran vrel find v(pvc) at=60n
let release_drop = (vend - vrel)*1e3
echo "preset_release_drop_mv = $&release_drop"
let replica_error = (v(xcps.vrep) - v(vcs))*1e3
meas tran settled_error find replica_error at=39n
meas tran error_max max replica_error from=41n to=60n
meas tran error_end find replica_error at=60n
let replica_error_size = abs(replica_error)
meas tran step_peak max replica_error_size from=40n to=60n
let overshoot = error_max - settled_error
let residual = error_end - settled_error
echo "replica_error_mv = $&settled_error"
echo "replica_step_peak_mv = $&step_peak"
echo "replica_overshoot_mv = $&overshoot"
echo "replica_residual_20ns_mv = $&residual"
meas tran ilf avg i(vlf) from=22n to=28n
let clf = -ilf/(0.5/10e-9)*1e12
echo "lf_pf = $&clf"
.endc
.end
