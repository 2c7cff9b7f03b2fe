create_clock -name clk -period 20 [get_ports clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set macro_inputs [get_ports {re ra[*] we wa[*] din[*] te}]
set_output_delay {*}$outside -max 1.5 $macro_inputs
set_output_delay {*}$outside -min -0.3 $macro_inputs

set_input_delay {*}$outside -max 2.2 [get_ports {dout[*]}]
set_input_delay {*}$outside -min 0.9 [get_ports {dout[*]}]

# The tester drives start and rst_n and reads the results on the same clock, with a quarter period each way
set tester_inputs [get_ports {rst_n start}]
set_input_delay {*}$outside -max 5.0 $tester_inputs
set_input_delay {*}$outside -min 0.5 $tester_inputs

set tester_outputs [get_ports {done pass fail_addr[*]}]
set_output_delay {*}$outside -max 5.0 $tester_outputs
set_output_delay {*}$outside -min 0.0 $tester_outputs
