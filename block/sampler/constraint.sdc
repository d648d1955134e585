current_design sampler

# the sampler is combinational until the library has a flip-flop: its ports are timed
# against a virtual clock of the environment that launches d and captures q, e and id
set period 2.0
set io_share 0.25
create_clock -name sample_clock -period $period

set_input_delay [expr {$period * $io_share}] -clock sample_clock [all_inputs]
set_output_delay [expr {$period * $io_share}] -clock sample_clock [all_outputs]
set_driving_cell -lib_cell ebrix_sc7t__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
