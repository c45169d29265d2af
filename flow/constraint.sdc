# Trim controller constraints

current_design rx_trim_ctrl

# Create the 10 MHz trim clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]

# Budget the tester pins as a fraction of the period
set port_fraction 0.2
set port_delay [expr {$port_fraction * $period}]
set tester_inputs [get_ports {rst_n start gain_low fuse_code[*] fuse_code_low[*] fuse_valid}]
set_input_delay $port_delay -clock clk $tester_inputs
set_output_delay $port_delay -clock clk [all_outputs]

# Time cmp from the falling edge, because the comparator decides while clk is low
set_input_delay $port_delay -clock clk -clock_fall [get_ports cmp]

# Drive the inputs with a kit buffer and load the outputs with 10 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5% at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
