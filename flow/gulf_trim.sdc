# Gulf trim search constraints
current_design gulf_trim

# Clock
# The kit's Liberty starts at 1.08 V, while the sensor hub runs this logic at
# 0.8 V on the macro's 40 ns cycle, so it is timed here at a quarter of that.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Budget the ports
# The start and rst_n inputs come from the hub's registers and q from the
# macro, all on this clock, and the outputs go to registers on it. Allow 30%
# of the period outside the block each way, and 5% as the shortest input delay.
set_input_delay -clock clk -max [expr {0.30 * $clk_period}] $inputs
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] $inputs
set_output_delay -clock clk -max [expr {0.30 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
