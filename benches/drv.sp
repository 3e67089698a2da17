forward clock path: phgen and drv into the switch loads
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/switches.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd} ; driver alone, for its power
vvcm vcm 0 0.5

* RECEIVER AND BUFFERS
xck ckin 0 clksrc period=5n duty=0.5 delay=1n edge=100p
xrx ckin ck_rx vdd 0 rx
xbline ck_rx line_in vdd 0 buf
xbref ck_rx ref_in vdd 0 buf
xbdiv ck_rx div_in vdd 0 buf
xbmon ck_rx mon_in vdd 0 buf
cref ref_in 0 5f ; estimated dlyref input
cdiv div_in 0 5f ; estimated div4 input
cmon mon_in 0 5f ; estimated refmon input

* Stand-in for the line's last stage, so ck_dl has a real edge.
xbstage line_in ck_dl vdd 0 buf

* PHASE GENERATOR AND DRIVER
xphgen ck_dl phref phdata vdd 0 phgen
xdrv phref phdata ckref_near ckdata_near vdrv 0 drv

* ESTIMATED WIRE LOADS
* 300 um of met3, 1 um wide, as pi models
cref_w1 ckref_near 0 38f
rref_w ckref_near ckref_far 14
cref_w2 ckref_far 0 38f
cdata_w1 ckdata_near 0 38f
rdata_w ckdata_near ckdata_far 14
cdata_w2 ckdata_far 0 38f

* SWITCH LOADS
vqref ckref_far ckref_g 0
vqdata ckdata_far ckdata_g 0
xloadref ckref_g vcm 0 swload
xloaddata ckdata_g vcm 0 swload

* RETURN ROUTE AND RXR
* 300 um of met3, 0.4 um wide, as a pi model
cfb_w1 ckdata_far 0 30f
rfb_w ckdata_far fb_pin 35
cfb_w2 fb_pin 0 30f
xrxr fb_pin rxr_out vdd 0 rx
xbfb rxr_out fb vdd 0 buf
xbd1 rxr_out dummy1 vdd 0 buf
xbd2 rxr_out dummy2 vdd 0 buf
xbd3 rxr_out dummy3 vdd 0 buf
cfb fb 0 5f ; estimated pfd and lockwin inputs
cd1 dummy1 0 5f ; estimated as on the ck_rx side
cd2 dummy2 0 5f
cd3 dummy3 0 5f

.control
set num_threads=1
option method=trap

save vdd vcm ckin line_in ck_dl ckdata_far ckref_far vvdrv#branch vqdata#branch
op
let vth = @m.xloaddata.xsw.msky130_fd_pr__nfet_01v8[vth]
let vsup = v(vdd)
let vhalf = vsup/2
let vcm = v(vcm)
set vth = "$&vth"
set vcm = "$&vcm"
set vhalf = "$&vhalf"
set vsup = "$&vsup"
echo "vth_v = $vth"

* The last measure is the gate charge, which ends 3.5 ns after the fourth data fall.
tran 4p 22n

* turn-off level
meas tran tdl3 when v(ck_dl)=$vhalf rise=4
meas tran vtop find v(ckdata_far) at=tdl3
let toff = $vcm + $vth
let headroom = (vtop - toff)*1e3
set toff = "$&toff"
echo "toff_v = $toff"
echo "toff_headroom_mv = $&headroom"

* ck_dl rising in the fourth cycle, far-end data falling after it
meas tran tdl when v(ck_dl)=$vhalf rise=4
meas tran tfall when v(ckdata_far)=$toff fall=4
let fixed = (tfall - tdl)*1e12
echo "fixed_path_ps = $&fixed"

* whole fixed path from the ckin reference edge, less the stand-in stage
meas tran tckin when v(ckin)=$vhalf fall=4
meas tran tline when v(line_in)=$vhalf rise=4
let total = (tline - tckin)*1e12 + fixed
echo "total_path_ps = $&total"

* fall rate from the turn-off level to 100 mV below it
let vlow = toff - 0.1
meas tran tlow when v(ckdata_far)=$&vlow fall=4
let slew = 0.1/(tlow - tfall)/1e9
echo "slew_vpns = $&slew"

* far-end edges at the turn-off level
* In order: data falls (tfall), ref rises, ref falls, data rises. tdataup3 opens the data pulse
* that tfall closes.
meas tran trefup when v(ckref_far)=$toff rise=4
meas tran trefdn when v(ckref_far)=$toff fall=4
meas tran tdataup when v(ckdata_far)=$toff rise=4
meas tran tdataup3 when v(ckdata_far)=$toff rise=3

* the same edges at 10 and 90% of the supply
let vten = 0.1*$vsup
let vninety = 0.9*$vsup
meas tran tref10up when v(ckref_far)=$&vten rise=4
meas tran tref90up when v(ckref_far)=$&vninety rise=4
meas tran tref90dn when v(ckref_far)=$&vninety fall=4
meas tran tref10dn when v(ckref_far)=$&vten fall=4
meas tran tdata10up when v(ckdata_far)=$&vten rise=4
meas tran tdata90up when v(ckdata_far)=$&vninety rise=4
meas tran tdata90dn when v(ckdata_far)=$&vninety fall=4
meas tran tdata10dn when v(ckdata_far)=$&vten fall=4

* driver power over two whole cycles, and the load share
meas tran idrv avg i(vvdrv) from=11n to=21n
let pdrv = -idrv*$vsup*1e3
let qa = tfall + 1n
let qb = tfall + 3.5n
meas tran qgate integ i(vqdata) from=$&qa to=$&qb
let pload = 2*(abs(qgate) + 76f*$vsup)*$vsup*200e6*1e3
echo "power_mw = $&pdrv"
echo "load_mw = $&pload"
let pnet = pdrv - pload
echo "power_net_mw = $&pnet"

* SWITCH CLOCK TIMING
* gapa: ckref rising after ckdata falls. gapb: ckdata rising after ckref falls.
let gapa = (trefup - tfall)*1e12
let gapb = (tdataup - trefdn)*1e12
let gap = gapa
if gapb lt gapa
  let gap = gapb
end
echo "nonoverlap_ps = $&gap"
echo "gap_ref_rise_ps = $&gapa"
echo "gap_data_rise_ps = $&gapb"

* high widths at the turn-off level
let refhigh = (trefdn - trefup)*1e12
let datahigh = (tfall - tdataup3)*1e12
echo "ref_high_ps = $&refhigh"
echo "data_high_ps = $&datahigh"

* 10 to 90% edges
let refrise = (tref90up - tref10up)*1e12
let reffall = (tref10dn - tref90dn)*1e12
let datarise = (tdata90up - tdata10up)*1e12
let datafall = (tdata10dn - tdata90dn)*1e12
echo "ref_rise_ps = $&refrise"
echo "ref_fall_ps = $&reffall"
echo "data_rise_ps = $&datarise"
echo "data_fall_ps = $&datafall"

* measure check
* A failed meas leaves its vector undefined here, so the expression fails and ok stays 0. Each
* gap must be shorter than half a period and each 10 to 90% edge must hold its own turn-off
* crossing, so an edge counted in the wrong cycle fails too.
let ok = 0
let pathok = (tfall gt tdl) and (tfall lt tdl + 2.5n) and (tlow gt tfall) and (tline gt tckin) and (qgate gt 0) and (idrv lt 0)
let orderok = (tdataup3 lt tfall) and (tfall lt trefup) and (trefup lt tfall + 2.5n) and (trefup lt trefdn) and (trefdn lt tdataup) and (tdataup lt trefdn + 2.5n) and (tfall - tdataup3 lt 5n)
let edgeok = (tref10up lt trefup) and (trefup lt tref90up) and (tref90dn lt trefdn) and (trefdn lt tref10dn) and (tdata10up lt tdataup) and (tdataup lt tdata90up) and (tdata90dn lt tfall) and (tfall lt tdata10dn)
let ok = pathok and orderok and edgeok
echo "meas_ok = $&ok"
.endc
.end
