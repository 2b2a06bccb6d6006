set clk_period 250
set io_share 0.2
set io_delay [expr {$clk_period * $io_share}]

# CLOCK
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The always-on neighbour (logic_if) is taken as a sg13g2_buf_1 on every
# input and one gate with some 10 fF of wire on every output, and it is
# given a fifth of the period each way.
set data_inputs [get_ports {lo hi mode_kept[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max $io_delay $data_inputs
set_input_delay -clock clk -min 0 $data_inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ASYNCHRONOUS CLEAR
# sleep falls at any time against clk. On the first edges after it only the
# wake synchroniser's first flop and the comparator samples can change, and
# the blanking discards those samples. Recovery and removal are therefore not
# timed, and the release is bounded instead, so that it reaches every
# register well within one cycle.
set_max_delay 10 -ignore_clock_latency -from [get_ports sleep]
set_false_path -hold -from [get_ports sleep]
