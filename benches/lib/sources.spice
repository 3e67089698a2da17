* CLOCK SOURCE
* delay is where the first falling ramp starts, so out first falls through vdd/2 at delay + edge/2.
* edge is the whole ramp (10-90% takes 0.8 of it), and duty is the high share of the period.
.subckt clksrc out vss params: period=5n duty=0.5 delay=0 edge=100p
vpulse drive vss pulse({vdd} 0 {delay} {edge} {edge} {(1-duty)*period-edge} {period})
rsource drive out 50 ; image processor output impedance
.ends clksrc
