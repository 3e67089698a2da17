# Cut from results/sky130hd/dll_ctrl/base/6_final.sdc of a flow run of this project
###############################################################################
# Created by write_sdc
###############################################################################
current_design dll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_logic -period 16.0000 [get_ports {clk}]
set_clock_transition 0.1500 [get_clocks {clk_logic}]
set_clock_uncertainty -setup 0.2000 clk_logic
set_clock_uncertainty -hold 0.0500 clk_logic
set_propagated_clock [get_clocks {clk_logic}]
set_input_delay 0.0000 -clock [get_clocks {clk_logic}] -min -add_delay [get_ports {addr[0]}]
set_input_delay 6.4000 -clock [get_clocks {clk_logic}] -max -add_delay [get_ports {addr[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk_logic}] -min -add_delay [get_ports {addr[1]}]
set_input_delay 6.4000 -clock [get_clocks {clk_logic}] -max -add_delay [get_ports {addr[1]}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {early}]\
           [get_ports {harm}]\
           [get_ports {high}]\
           [get_ports {inhigh}]\
           [get_ports {inlow}]\
           [get_ports {late}]\
           [get_ports {low}]\
           [get_ports {present}]\
           [get_ports {rst_n}]] 2.0000
set_false_path -hold\
    -from [list [get_ports {early}]\
           [get_ports {harm}]\
           [get_ports {high}]\
           [get_ports {inhigh}]\
           [get_ports {inlow}]\
           [get_ports {late}]\
           [get_ports {low}]\
           [get_ports {present}]\
           [get_ports {rst_n}]]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
