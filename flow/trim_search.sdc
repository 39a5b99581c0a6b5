current_design trim_search

# The tester clock runs the search at 5 ns (200 MHz), and the macro clock is
# its register output at half that rate.
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# Inputs come from the tester and from the macro, and outputs go to the macro,
# all over short wires beside the block. A fifth of the period is left to each
# side for the far end's clock-to-output or setup and the wire.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
