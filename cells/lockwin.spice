.subckt lockwin ref fb tap early late harm vdd vss
* INPUT BUFFERS
xpref1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnref1 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfb1 fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on fb as on ref
xnfb1 fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLING CLOCKS
* refs clocks the early and harm flip-flops, fbs the late one and a dummy, so both carry two clock pins
xprefs refs refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnrefs refs refb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpfbs fbs fbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnfbs fbs fbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DELAYED DATA
xpfbl fbl fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfbl fbl fbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprefl refl refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.175 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xnrefl refl refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLERS
* early is set when the delayed fb is already high at ref, late when the delayed ref is already
* high at fb. The kit flip-flop's setup time widens both sides alike, so the window's centre
* rests on the two delays alone. harm is set when the stage-4 tap is high at ref.
xearly refs fbl vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1
xlate fbs refl vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1
xharm refs tapb vss vss vdd vdd harm sky130_fd_sc_hd__dfxtp_1
xdummy fbs vss vss vss vdd vdd dummyq sky130_fd_sc_hd__dfxtp_1 $ clock load of fbs, as harm on refs

* tap buffer
xptap1 tapi tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap1 tapi tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap2 tapb tapi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntap2 tapb tapi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lockwin
