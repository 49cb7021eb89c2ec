# Sensor logic constraints

current_design sensor_logic

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# group the ports by what drives or takes them
set tester_inputs [get_ports {rst_n start target[*]}]
set radio_inputs [get_ports {select fused[*] fast threshold[*] hysteresis[*]}]
set macro_inputs [get_ports bs]
set macro_outputs [get_ports {chop reset_n trim[*]}]
set tester_outputs [get_ports {fuse[*] done error}]
set radio_outputs [get_ports {temp[*] temp_fast valid hot}]

# drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $tester_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $macro_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -from_pin CLK -pin Q $radio_inputs
set_load 0.01 [all_outputs]

# time the tester's and the radio's registers from the rising edge
set_input_delay -clock clk -max 10.0 $tester_inputs
set_input_delay -clock clk -min 2.0 $tester_inputs
set_input_delay -clock clk -max 10.0 $radio_inputs
set_input_delay -clock clk -min 2.0 $radio_inputs

# BS settles 3 to 20 ns after the rising edge and holds until the next one
set_input_delay -clock clk -max 20.0 $macro_inputs
set_input_delay -clock clk -min 3.0 $macro_inputs

# The macro registers CHOP and RESET_N on the rising edge delayed through its phase generator,
# by several nanoseconds and most at the slow corner. TRIM drives the ladder directly and is not
# registered. The 5 ns hold budget is not that delay. The pins stay clear of the macro's
# registers because the logic changes them on the falling edge, half a period away.
set_output_delay -clock clk -max 20.0 $macro_outputs
set_output_delay -clock clk -min -5.0 $macro_outputs

# time the tester's and the radio's registers on the rising edge
set_output_delay -clock clk -max 20.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
set_output_delay -clock clk -max 20.0 $radio_outputs
set_output_delay -clock clk -min 0.0 $radio_outputs

set_max_transition 1.5 [current_design]
