current_design rx_trim_ctrl
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 20.0000 -clock [get_clocks {clk}] -add_delay [get_ports {start}]
set_load -pin_load 0.0100 [get_ports {done}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
