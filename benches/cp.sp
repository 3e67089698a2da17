cp testbench: up and down currents across the vc window, preset, leakage

.include $ROOT/benches/lib/sources.spice

vdd vdd 0 {vdd}
vsw vsw 0 {0.64*vdd}

* LOGIC LEVELS
rhi hi vdd 1k
rlo lo 0 1k

* UP ON
xbu hi ibu vdd 0 bias
xcpu hi lo lo hi vcu lo vpre ibu vdd 0 cp
vmu vsw vcu 0

* DOWN ON
xbd hi ibd vdd 0 bias
xcpd lo hi hi lo vcd lo vpre ibd vdd 0 cp
vmd vsw vcd 0

* BOTH OFF
xbo hi ibo vdd 0 bias
xcpo lo hi lo hi vco lo vpre ibo vdd 0 cp
vmo vsw vco 0

* PRESET
* vc starts at the floor on the largest loop capacitor and preset rises at 5 ns. vpre comes
* from a VCMON ladder whose comparators watch the same vc, clocked at 50 MHz.
xbp hi ibp vdd 0 bias
vpre prs 0 pulse(0 {vdd} 5n 100p 100p 80n 200n)
rpre prs pre 1k
xcpp lo hi lo hi pvc pre vpre ibp vdd 0 cp
xcpv pvc 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; about 10 pF
xclk ckmon 0 clksrc period=20n duty=0.5 delay=10n edge=100p
xmon pvc ckmon mlow mhigh minlow minhigh vpre vdd 0 vcmon
.ic v(pvc)={0.5*vdd}

* REPLICA LOOP STEP
* vc steps by 0.1 V at 40 ns with both switches off. The replica must follow
* without overshoot, which would show a ringing amplifier loop.
xbs hi ibs vdd 0 bias
xcps lo hi lo hi vcs lo vpre ibs vdd 0 cp
vstep vcs 0 pwl(0 {0.6*vdd} 40n {0.6*vdd} 41n {0.6*vdd + 0.1})

* LOOP CAPACITOR
vlf lfv 0 pwl(0 0.9 20n 0.9 30n 1.4)
xlf lfv 0 lf

.control
set num_threads=1
option method=trap
option klu

save vdd vmu#branch vmd#branch vmo#branch pvc vpre mhigh vcs xcps.vrep vlf#branch

* CURRENTS ACROSS THE WINDOW
* One operating point per level. A swept .dc loses convergence near 0.77*VDD at
* ff and 85 C and leaves one bad point, so every level is solved on its own.
* Plain Newton gives up on this deck at every level, so each level goes straight to
* gmin stepping, with gmin falling 100 times a step rather than 10.
option noopiter
option gminfactor=100
op
let vsupply = v(vdd)
set vdd_value = $&vsupply
let vtop = 0.78*$vdd_value
set vtop = $&vtop
set worst = 0

* The netlist holds vsw at 0.64*VDD, so the first operating point is that level.
foreach fraction 0.64 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.66 0.68 0.70 0.72 0.74 0.76 0.77 0.78
  if $fraction <> 0.64
    let level = $fraction*$vdd_value
    alter vsw = $&level
    op
  end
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
    let leak_pa = io*1e3
    echo "preset_leak_pa = $&leak_pa"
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
* The final level is taken just before preset falls at 85 ns. With the default chgtol
* (10 fC) only a 50 ps maximum step held the preset release drop. At 0.1 fC the
* truncation error sets the step at each edge, so the maximum step can be 150 ps.
option chgtol=1e-16
tran 10p 98n 0 150p
meas tran vend find v(pvc) at=84n
meas tran vtap find v(vpre) at=84n
let preset_frac = vend/$vdd_value
let tap_frac = vtap/$vdd_value
echo "preset_v = $&vend"
echo "preset_frac = $&preset_frac"
echo "preset_tap_frac = $&tap_frac"
let top_margin = (vend - $vtop)*1e3
echo "preset_top_margin_mv = $&top_margin"

* The rise is timed to 10 mV under the level that the buffer settles at, not to the VCMON
* top, because at sf and -20 C the buffer settles under the top. The measure has no default,
* so a preset that never rises voids the run.
let vreach = vend - 0.01
meas tran treach when v(pvc)=vreach rise=1
let preset_reach_ns = (treach - 5.05e-9)*1e9
echo "preset_reach_ns = $&preset_reach_ns"
let settle_error = abs(v(pvc) - vend)*(time lt 84n)
let tsettled = -1
meas tran tsettled when settle_error=0.01 fall=last
let preset_ns = (tsettled - 5.05e-9)*1e9
echo "preset_ns = $&preset_ns"
meas tran highend find v(mhigh) at=84n
let preset_high = highend gt $vdd_value/2
echo "preset_high_set = $&preset_high"
meas tran vrel find v(pvc) at=98n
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
