# saawta_ctrl constraints

# 160 MHz, both edges
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Drive and load the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# Budget the ports from the mean clock arrival at the registers. rst_n is
# budgeted like the other inputs, so its release must come from a register
# on clk outside the macro.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.25 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 1.25 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
