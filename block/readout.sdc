current_design readout

set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {shift din sel addr[*]}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports dout]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {shift din sel addr[*]}]
set_load 0.01 [get_ports dout]
