.subckt lockwin ref fb tap early late harm vdd vss
* INPUT BUFFERS
xpref1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnref1 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfb1 fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on fb as on ref
xnfb1 fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLED EDGES
* refs is early's data and harm's clock, fbs late's data and a dummy's clock
xprefs refs refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as fbs, so the prompt edges match
xnrefs refs refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfbs fbs fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfbs fbs fbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DELAYED CLOCKS
* The delayed clocks trail the prompt edges by the half-width plus the setup time. The fb chain
* is the longer, which centres the window about 11 ps early at tt, near the 13 ps by which the
* detector and pump hold fb ahead in lock (loop bench). The window at the cell's inputs is -69 to +46 ps at tt,
* -87 to +48 ps at ss and -57 to +32 ps at ff (lockwin bench, schematic, clean-clone CI run at fef810f).
xprefd1 refd1 refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets the late edge
xnrefd1 refd1 refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefd2 refd2 refd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefd2 refd2 refd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefl refl refd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrefl refl refd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfbd1 fbd1 fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets the early edge
xnfbd1 fbd1 fbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfbd2 fbd2 fbd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfbd2 fbd2 fbd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfbl fbl fbd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfbl fbl fbd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLERS
* Each flag's flip-flop is clocked by one input's delayed edge and samples the other input's
* prompt edge, so the setup time narrows both sides alike and the centre rests on the delays.
* early is set when ref is not yet high at the delayed fb, late when fb is not yet high at the
* delayed ref, and harm when the stage-4 tap is high at ref. With fb stopped low, late stays set.
xearly fbl refs vss vss vdd vdd refseen sky130_fd_sc_hd__dfxtp_1
xlate refl fbs vss vss vdd vdd fbseen sky130_fd_sc_hd__dfxtp_1
xharm refs tapb vss vss vdd vdd harm sky130_fd_sc_hd__dfxtp_1
xdummy fbs vss vss vss vdd vdd dummyq sky130_fd_sc_hd__dfxtp_1 $ clock load of fbs, as harm on refs

* tap buffer
xptap1 tapi tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap1 tapi tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap2 tapb tapi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap2 tapb tapi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FLAG OUTPUTS
xpearly early refseen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnearly early refseen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplate late fbseen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnlate late fbseen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lockwin
