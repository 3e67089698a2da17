div4 divide by four from a buffered clock
.param period=5n
.param edge=100p

* SUPPLIES
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* CLOCK
* Pulse through 50 ohm into a kit clock buffer, the same drive as the core's buf.
vsrc src 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rsrc src srcr 50
xdrv srcr 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* DIVIDER
xdut clk out vdiv 0 div4

* LOAD
* clk_logic goes to the logic flip-flops and the two VCMON latches.
xload1 out 0 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xload4 out 0 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f $ estimated wire load

.control
set num_threads=1
tran 10p 200n
meas tran tp trig v(out) val=0.9 rise=3 targ v(out) val=0.9 rise=7
let r=tp/4/5n
echo "ratio = $&r"
.endc
.end
