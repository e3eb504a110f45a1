current_design test_ctrl

# test clock, 50 MHz
create_clock -name test_clk -period 20 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks test_clk]
set_clock_transition 0.15 [get_clocks test_clk]

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: tester inputs and the strongarm's decision in, analog controls out
set inputs [list [get_ports rst_n] [get_ports test_en] [get_ports decision]]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 [all_outputs]

set_input_delay -max 4 -clock test_clk $inputs
set_input_delay -min 1 -clock test_clk $inputs
set_output_delay -max 4 -clock test_clk [all_outputs]
set_output_delay -min 0 -clock test_clk [all_outputs]
