current_design selftest

create_clock -name clk -period 20 [get_ports clk]

set to_macro [get_ports {ce we a[*] d[*] pd}]
set status [get_ports {done pass}]

# outputs leave on the CLK fall for the macro's latches, which close at the rise
set_output_delay -clock clk -max 1.0 $to_macro
set_output_delay -clock clk -min -0.3 $to_macro
set_output_delay -clock clk -max 0.5 $status
set_output_delay -clock clk -min -0.3 $status

# Q is valid 5 ns after the rise and held until the next rise
set_input_delay -clock clk -max 5.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {q[*]}]

# rst_n is taken as released from the CLK rise elsewhere, and is timed like Q
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Each output drives one of the macro's input latches and its wire, estimated at 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
