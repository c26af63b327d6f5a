set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# port electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port timing
# The host holds code steady around the rise of en, and run, bypass, bleed, ready and code_q
# only set the analog blocks, so a fifth of the period on each side is ample.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [get_ports {en code[*]}]
set_output_delay $io_delay -clock clk [get_ports {run bypass bleed ready code_q[*]}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
