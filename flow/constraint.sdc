# tulbpsd_ctrl at 10 MHz
current_design tulbpsd_ctrl

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DOUT changes 0.61 ns (ff_hot) to 3.0 ns (ss_cold) after every CLK edge in the
# modulator runs and is caught on the opposite edge, so its hold margin is only
# that delay. The input delay is given against both edges, with 0.1 ns off the
# fastest and 0.5 ns on the slowest.
set dout_port [get_ports bit_i]
set_input_delay -clock clk -min 0.5 $dout_port
set_input_delay -clock clk -max 3.5 $dout_port
set_input_delay -clock clk -clock_fall -min 0.5 -add_delay $dout_port
set_input_delay -clock clk -clock_fall -max 3.5 -add_delay $dout_port

# rst_n and en are asynchronous and pass a two-stage synchroniser. Their
# paths keep a 10 ns bound and have no hold check. The zero input delay only
# gives them a clock, so that the bound applies.
set async_ports [get_ports {rst_n en}]
set_input_delay -clock clk 0.0 $async_ports
set_max_delay 10.0 -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports

# read on rising CLK edges outside the block
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
