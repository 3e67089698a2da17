.subckt pfd ref fb en up upb dn dnb vdd vss

* ENABLE RETIMING
* A request is released on the next ref edge, so the first edge after release is fb.
xen ref en en vss vss vdd vdd enr sky130_fd_sc_hd__dfrtp_1
xeninv enr vss vss vdd vdd enrb sky130_fd_sc_hd__inv_1

* DETECTOR
xup ref rst rstb upq upqb vdd vss pfdff
xdn fb rst rstb dnq dnqb vdd vss pfdff

* RESET
* rstb = enr AND NOT(up AND dn), taken from the buffered outputs so both pump
* switches are on before the flip-flops clear. up enters as upr, its own copy, because
* the up that leaves for the pump rises late on purpose. A faster upr shortens the
* pulses and raises the gain above Icp. The gate is common to both sides,
* so its own spread moves both pulses alike. rst follows rstb and only disarms.
xrsa1 rstb upr rsa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up AND dn pulls rstb down, wide for a sharp fall into both xr
xrsa2 rsa dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xrsa1
xrsb rstb enrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, holds reset while disabled
xrsp1 rsp upr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release, not a timed edge
xrsp2 rsp dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrsp1
xrsp3 rstb enrb rsp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ in series with the release
xrip rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ disarms both flip-flops, not timed
xrin rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xrip

* OUTPUT BUFFERS
* upb is upq inverted and up is upqb through a pass gate and one inverter, so the
* complements switch together. The last stages are skewed so each steering pair
* makes before it breaks: up and upb fall fast and rise slowly (PMOS switches),
* dn and dnb rise fast and fall slowly (NMOS switches). A pair that is off at the
* crossing lets the pump source or sink node swing, and vc pays that charge back.
* The last stages use L = 0.2 or longer, so the steering edges are softer and each
* timed device has at least 4 times the minimum area.
* Each pair hands its current over where its two gates cross, not at VDD/2. xup2p delays
* the crossing of upb with up at the start, so the up window equals the dn window between
* the crossings of dn with dnb, while xdn2n brings dn's VDD/2 fall level with upb's rise.
* Matching up and dn only at VDD/2 leaves the dn window short and the zero early.
xuptp upqd vss upqb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches the flip-flop's q stage, so up and upb switch together
xuptn upqd vdd upqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xuptp
xup2p up upqd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow rise, late enough that the up window matches the dn window
xup2n up upqd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall
xup4p upr upqd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.24 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ reset copy of up, sets the pulse width
xup4n upr upqd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ release only, not a timed edge
xup3p upb upq vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ slow rise
xup3n upb upq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall

xdntp dnqd vss dnqb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xuptp
xdntn dnqd vdd dnqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xuptn
xdn2p dn dnqd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise
xdn2n dn dnqd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slower than the rise, and dn's end meets upb's within 10 ps
xdn3p dnb dnq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise
xdn3n dnb dnq vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ slow fall

.ends pfd

* DETECTOR FLIP-FLOP
* Rising-edge flip-flop with D tied high, cleared by rst high and rstb low.
.subckt pfdff ck rst rstb q qb vdd vss

* ARMING
* a rises while ck is low and holds through the ck edge. Reset pulls it low, so q
* stays clear when reset ends with ck still high.
xap1 ap ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arms while ck is low
xap2 a rst ap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ not while reset
xan a rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ disarms
xai ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper sense, static
xain ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xak1 a ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak hold
xak2 a ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SET AND CLEAR
* The ck device sits next to qb, so the stack below it is already discharged at the edge.
* rstb in the stack keeps set and clear from fighting while both are asserted.
xs1 qb ck s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the ck edge, 5 x minimum area
xs2 s1 a s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static during the edge, wide for low drop
xs3 s2 rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cuts the stack while rstb is low
xr qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sets the reset edge, wide against the load of qb

* HOLD
xhp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, overdriven by xs1
xhn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, overdriven by xr

* OUTPUT
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ q rise on the ck edge
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ q fall on reset

.ends pfdff
