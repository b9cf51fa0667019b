# T valid window around the capturing DONE edge, at the encoder's ports
# least over the convert bench's 100 MS/s conversions at slow_hot, slow_cold and fast_cold
# (379.7 ps before at slow_cold, 1717.9 ps after at slow_hot, schematic); the rows
# register_setup and register_hold hold the convert bench to these values at every corner
set t_valid_before_done_ns 0.35
set t_valid_after_done_ns 1.7

# the stock flow reads clk_period for synthesis
set clk_period 10.0
set output_max_ns 2.0
set output_min_ns 0.0
set reset_max_ns 5.0

create_clock -name done -period $clk_period [get_ports done]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# thermometer input
# T and DONE leave the Vernier core together, so the window counts from DONE at its port and the
# tree's insertion delay to the registers is timed against it once the clock is propagated.
set thermometer [get_ports {t[*]}]
set_input_delay -clock done -max [expr {$clk_period - $t_valid_before_done_ns}] $thermometer
set_input_delay -clock done -min $t_valid_after_done_ns $thermometer

set_output_delay -clock done -max $output_max_ns [all_outputs]
set_output_delay -clock done -min $output_min_ns [all_outputs]

# asynchronous reset
# rst_n is released while no hit arrives, so its recovery check against DONE is replaced by a bound
# on its delay to every register, and its removal check is dropped. The input delay only anchors
# that bound.
set_input_delay -clock done 0.0 [get_ports rst_n]
set_max_delay $reset_max_ns -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
