current_design dll_ctrl

# CLOCK
# clk_logic is the reference divided by four, so 200 MHz gives 20 ns. It is constrained
# as if the reference ran at 250 MHz (16 ns), which leaves 25% over the top of the lock range.
set period 16.0
create_clock -name clk_logic -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk_logic]
set_clock_uncertainty -hold 0.05 [get_clocks clk_logic]
set_clock_transition 0.15 [get_clocks clk_logic]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# REGISTER PORT
# The host runs its side of the port on clk_logic taken at our pin. Its launch flop and the
# route to us may use 40% of the period, and it needs 40% of the period for the read data.
# The minimum of zero covers a host flop placed right beside the block.
set host_inputs [get_ports {sel we addr[*] wdata[*]}]
set_input_delay -max [expr {0.4 * $period}] -clock clk_logic $host_inputs
set_input_delay -min 0.0 -clock clk_logic $host_inputs
set_output_delay -max [expr {0.4 * $period}] -clock clk_logic [get_ports {rdata[*]}]
set_output_delay -min 0.0 -clock clk_logic [get_ports {rdata[*]}]

# CONTROL OUTPUTS
# band, preset, pfd_en and bias_en go to the analog blocks, lock and cal_fail to the pins.
# All are flop outputs, given the same 40% budget as the read data.
set control_outputs [get_ports {band[*] preset pfd_en bias_en lock cal_fail}]
set_output_delay -max [expr {0.4 * $period}] -clock clk_logic $control_outputs
set_output_delay -min 0.0 -clock clk_logic $control_outputs

# ASYNCHRONOUS INPUTS
# The flags from LOCKWIN and VCMON enter two-flop synchronisers, and rst_n and present
# enter the reset synchronisers, so they have no clock. The wire to the first stage is held
# to 2 ns, and the hold check is dropped because arrival is random against clk_logic.
set async_inputs [get_ports {rst_n present early late harm low high inlow inhigh}]
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# DERATE
# On-chip variation, 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
