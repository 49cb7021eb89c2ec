# Trim controller constraints

current_design trim_controller

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports as the macro and the tester do
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# BS settles 3 to 5 ns after the rising edge and holds until the next one
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 2.0 $inputs

# The macro samples CHOP, RESET_N and TRIM 2 to 5 ns after the rising edge
set macro_pins [get_ports {chop reset_n trim[*]}]
set tester_pins [get_ports {fuse[*] done error}]
set_output_delay -clock clk -max 20.0 $macro_pins
set_output_delay -clock clk -min -5.0 $macro_pins
set_output_delay -clock clk -max 20.0 $tester_pins
set_output_delay -clock clk -min 0.0 $tester_pins

set_max_transition 1.5 [current_design]
