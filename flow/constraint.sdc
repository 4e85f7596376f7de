current_design jamtank_sequencer

set clk_period 31.25
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# the largest switch load (settle, about 51 um of gate width in the oscillator) on every output
set_load 0.1 [all_outputs]

# en and rst_n clear every flop without a clock, so only their release is timed (recovery and removal at clk_ref)
set_input_delay -clock clk_ref -max [expr {0.5 * $clk_period}] [get_ports {en rst_n}]
set_input_delay -clock clk_ref -min 0.0 [get_ports {en rst_n}]

# analog switches sample nothing, so an output only has to settle within half a cycle
set_output_delay -clock clk_ref -max [expr {0.5 * $clk_period}] [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]
