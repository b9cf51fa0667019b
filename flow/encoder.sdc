# T valid window around the capturing DONE edge, at the encoder's ports
# least over the 100 MS/s and 250 MS/s conversions of the convert benches at every corner
# (schematic), stops 2.5 to 29.5 LSB
#   before  379.7 ps  convert, slow_cold
#   after   717.9 ps  convert_fast, slow_hot, START and STOP held 3 ns
# hold follows the pulse width, because T[k] falls when the line reset reaches tap k; 3.95 ns
# pulses (convert) hold T 1717.9 ps. A stop nearer full scale than 29.5 LSB leaves the last
# arbiter near balance and resolves it later than 0.35 ns before the edge.
set t_valid_before_done_ns 0.35
set t_valid_after_done_ns 0.7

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
