# ----------------------------------------------------------------------
# constraint.sdc  select decoder on a virtual clock
# ----------------------------------------------------------------------

current_design chuq_ctrl

# SEL is set by the wafer tester and held for each DC reading, so no clock
# exists. A 10 ns virtual clock with 30 % of it at each side leaves 4 ns
# for the decode, far more than the cells need, and gives every output a
# setup and a hold check against a stated budget.
set clk_name   vclk
set clk_period 10.0
set io_delay   [expr {0.3 * $clk_period}]

create_clock -name $clk_name -period $clk_period

set_input_delay  $io_delay -clock $clk_name [all_inputs]
set_output_delay $io_delay -clock $clk_name [all_outputs]

# Each enable drives one gate of a mux transmission gate, about 20 fF.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
