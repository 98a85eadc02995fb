# units: ps and fF, as in the asap7 libraries
current_design jasfab_ctrl

# clocks
# cnt_clk is fvco/4 at the highest rate that the band search counts, 1.1 times the
# ring's top at ff_cold (10.24 GHz) over 4, or 2.82 GHz. It is declared first,
# because synthesis maps for the first period in this file.
create_clock -name cnt_clk -period 355 [get_ports cnt_clk]
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# the count is read on ref_clk only after its window has closed and the
# counter's enable has come back through a two-stage synchroniser
set_clock_groups -asynchronous -group ref_clk -group cnt_clk

set_clock_uncertainty 20 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, 30 % of the reference period either side
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -max 1200 -clock ref_clk $apb_inputs
set_input_delay -min 100 -clock ref_clk $apb_inputs
set_output_delay -max 1200 -clock ref_clk $apb_outputs
set_output_delay -min 0 -clock ref_clk $apb_outputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $apb_inputs

# control bits into the analog blocks
set control_outputs [get_ports {b[*] t[*] dz[*] p[*] ext en_bias en_sspd en_fll pre kick lock}]
set_output_delay -max 1200 -clock ref_clk $control_outputs
set_output_delay -min 0 -clock ref_clk $control_outputs
set_load 3 [all_outputs]

# upd and dnd clock their own toggle flops, and inwin and the reset release
# enter through two-stage synchronisers, so none of them has a timed path
set_false_path -from [get_ports {upd dnd inwin rst_n}]
