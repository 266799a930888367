current_design rake_cal

set period 1000
set port_delay [expr {$period / 5}]

create_clock -name clk -period $period [get_ports clk]

set_input_delay $port_delay -clock clk [get_ports {en ready cmp}]
set_output_delay $port_delay -clock clk [get_ports {cal code[*] done sat}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
