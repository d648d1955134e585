current_design sampler

set period 3.0
set io_share 0.25
create_clock -name clk -period $period [get_ports clk]

set data_inputs [get_ports {d[*]}]
set_input_delay [expr {$period * $io_share}] -clock clk $data_inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell ebrix_sc7t__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
