* SAMPLE-AND-HOLD SWITCH LOAD
* Bottom-plate switch at the CDS amplifier's summing node. A bench reads the threshold as
* @m.<instance path>.xsw.msky130_fd_pr__nfet_01v8[vth].
.subckt swload g vcm vss
xsw vcm g vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=48 mult=48 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.497 pF at tt (gate charge over a 0 to 1.8 V swing, channel at 0.5 V)
.ends swload
