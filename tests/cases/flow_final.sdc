###############################################################################
# Created by write_sdc
###############################################################################
current_design jasfab_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]
set_clock_uncertainty 20.0000 ref_clk
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name cnt_clk -period 355.0000 [get_ports {cnt_clk}]
set_clock_uncertainty 20.0000 cnt_clk
set_propagated_clock [get_clocks {cnt_clk}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {cnt_clk}]\
 -group [get_clocks {ref_clk}]
set_false_path\
    -from [list [get_ports {dnd}]\
           [get_ports {inwin}]\
           [get_ports {rst_n}]\
           [get_ports {upd}]]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
set_input_delay 100.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {paddr[0]}]
set_input_delay 1200.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {paddr[0]}]
set_load -pin_load 3.0000 [get_ports {en_bias}]
set_load -pin_load 3.0000 [get_ports {en_fll}]
