* CLOCK SOURCE
* The first falling edge of out crosses vdd/2 at delay + edge/2: delay is where that ramp starts.
* edge is the full 0-100% ramp, so the 10-90% time is 0.8*edge.
.subckt clksrc out vss params: period=5n duty=0.5 delay=0 edge=100p
vpulse drive vss pulse({vdd} 0 {delay} {edge} {edge} {(1-duty)*period-edge} {period})
rsource drive out 50 ; image processor output impedance
.ends clksrc
