# Written by write_sdc in an OpenROAD session on 6_final.odb of a flow run of this project, after derates were set on cells and on late data nets only
###############################################################################
# Created by write_sdc
###############################################################################
current_design dll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_logic -period 16.0000 [get_ports {clk}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -late -data 1.0500
###############################################################################
# Design Rules
###############################################################################
