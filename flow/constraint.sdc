# bh_seq constraints

current_design bh_seq

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Time CODE from the comparators
# CODE changes no earlier than CK_CMP rising, 55 ns after the edge that launched the hold,
# and is valid 85 ns after it.
set_input_delay -clock clk -max 85.0 [get_ports {code[*]}]
set_input_delay -clock clk -min 55.0 [get_ports {code[*]}]

# Budget the controller's inputs and the outputs
set controls [get_ports {rst_n mode[*] start row_sel[*] tbl_addr[*]}]
set_input_delay -clock clk -max 20.0 $controls
set_input_delay -clock clk -min 5.0 $controls
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
