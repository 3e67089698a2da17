.subckt pfd ref fb en up upb dn dnb vdd vss

* ENABLE RETIMING
* A request is released on the next ref edge, so the first edge after release is fb.
xen ref en en vss vss vdd vdd enr sky130_fd_sc_hd__dfrtp_1
xeninv enr vss vss vdd vdd enrb sky130_fd_sc_hd__inv_1

* DETECTOR
xtie vss vss vdd vdd one tielow sky130_fd_sc_hd__conb_1
xup ref one rstb vss vss vdd vdd upq sky130_fd_sc_hd__dfrtp_1
xdn fb one rstb vss vss vdd vdd dnq sky130_fd_sc_hd__dfrtp_1

* RESET
* rstb = enr AND NOT(up AND dn), taken from the buffered outputs so both pump
* switches are on before the flip-flops clear. No delay is added beyond the gate.
xrst up dn enrb vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_1

* OUTPUT BUFFERS
* up goes through two inverters, upb through a pass gate and one inverter, so the
* complements switch together. The last stages are skewed so each steering pair
* makes before it breaks: up and upb fall fast and rise slowly (PMOS switches),
* dn and dnb rise fast and fall slowly (NMOS switches). A pair that is off at the
* crossing lets the pump source or sink node swing, and vc pays that charge back.
xup1p upi upq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; balanced first stage
xup1n upi upq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xup2p up upi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow rise
xup2n up upi vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; fast fall
xuptp upqd vss upq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xup1p
xuptn upqd vdd upq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xup1n
xup3p upb upqd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow rise
xup3n upb upqd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; fast fall

xdn1p dni dnq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; drives the wide xdn2p
xdn1n dni dnq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xdn2p dn dni vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 ; fast rise
xdn2n dn dni vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; slow fall, set for zero offset at ss
xdntp dnqd vss dnq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as xuptp
xdntn dnqd vdd dnq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xuptn
xdn3p dnb dnqd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 ; fast rise
xdn3n dnb dnqd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slower fall than dn

.ends pfd
