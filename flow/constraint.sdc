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

# Budget the controller's inputs and the outputs read a cycle later
set controls [get_ports {rst_n mode[*] start row_sel[*] tbl_addr[*]}]
set_input_delay -clock clk -max 20.0 $controls
set_input_delay -clock clk -min 5.0 $controls
set_output_delay -clock clk -max 20.0 [get_ports {err[*] ovr busy done fail tbl_data[*]}]

# Time trk_en to CK_TRK rising
# trk_en moves at CK_CMP falling, 5 ns before CK_TRK rises, and one and2_1 makes TRK from it.
# The and2_1 is budgeted at 1.0 ns, about twice its ss_n40C_1v60 delay into the bootstrap's
# TRK input, so trk_en must settle within 4 ns of the edge.
set_output_delay -clock clk -max 96.0 [get_ports trk_en]

# Time C and F to the plate settling window
# The plates need 40 ns before the next decision, 55 ns after the edge, and one buf_2,
# budgeted at 1.0 ns, sits before each plate driver, so each bit must settle within 14 ns
# of the edge.
set_output_delay -clock clk -max 86.0 [get_ports {c[*] f[*]}]

set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
