# cb_sar: 1 MHz on clk; en, dec and inok asynchronous; outputs into kit buffers.
# Read by the flow at synthesis, and again after the tree with ::clock_tree_built set.

current_design cb_sar

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# 5 % on every cell and net, both edges of the window
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# each input from a kit buffer, each output into one and its wire
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# outputs: registered, to analog switches; the analog side keeps 80 % of the cycle
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en, dec, inok: asynchronous to clk, each into its own first stage
set async_in [get_ports {en dec inok}]
set_input_delay -clock clk 0.0 $async_in
# en: asynchronous clear of the two-flop release synchroniser only; inok: a two-flop
# synchroniser; dec: the comparator's latch, settled a cycle after the strobe and read on the
# next edge. None keeps a relation to an edge of clk, so hold is not checked and setup is
# replaced by a bound of 1 % of the period on the wire and gates into the first register.
set_false_path -hold -from $async_in
set_max_delay -ignore_clock_latency 10.0 -from $async_in
