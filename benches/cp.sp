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
vpre prs 0 pulse(0 {vdd} 5n 100p 100p 50n 100n)
rpre prs pre 1k
xcpp lo hi lo hi pvc pre ibp vdd 0 cp
xlfp pvc 0 lf
.ic v(pvc)={0.5*vdd}

* LOOP CAPACITOR
vlf lfv 0 pwl(0 0.9 20n 0.9 30n 1.4)
xlf lfv 0 lf

.control
set num_threads=1
option method=trap

* CURRENTS ACROSS THE WINDOW
op
let vsupply = v(vdd)
set vdd_value = $&vsupply
let vfloor = 0.50*$vdd_value
let vmid = 0.64*$vdd_value
let vtop = 0.78*$vdd_value
dc vsw 0.7 1.6 0.005
let iup = -i(vmu)*1e6
let idn = i(vmd)*1e6
let ioff = -i(vmo)*1e9
let mis = (iup - idn)/(0.5*(iup + idn))*100
foreach point floor mid top
  let where = v$point
  let iu = -1e9
  let id = -1e9
  let mm = -1e9
  let io = -1e9
  meas dc iu find iup at=$&where
  meas dc id find idn at=$&where
  meas dc mm find mis at=$&where
  meas dc io find ioff at=$&where
  echo "cp.iup_$point"_ua = $&iu"
  echo "cp.idn_$point"_ua = $&id"
  echo "cp.mismatch_$point"_pct = $&mm"
  echo "cp.leak_$point"_na = $&io"
end

* Worst mismatch anywhere between floor and top
let inwin = (v(vsw) >= vfloor) & (v(vsw) <= vtop)
let worst = maximum(abs(mis)*inwin)
echo "cp.mismatch_worst_pct = $&worst"

* PRESET AND LOOP CAPACITOR
tran 10p 60n
let ttop = -1
let tfull = -1
meas tran ttop when v(pvc)=vtop rise=1
let v95 = 0.95*$vdd_value
meas tran tfull when v(pvc)=v95 rise=1
let preset_top_ns = (ttop - 5.05e-9)*1e9
let preset_95_ns = (tfull - 5.05e-9)*1e9
echo "cp.preset_to_top_ns = $&preset_top_ns"
echo "cp.preset_to_95pct_ns = $&preset_95_ns"
meas tran vend find v(pvc) at=58n
echo "cp.preset_final_v = $&vend"
meas tran ilf avg i(vlf) from=22n to=28n
let clf = -ilf/(0.5/10e-9)*1e12
echo "cp.lf_pf = $&clf"
.endc
.end
