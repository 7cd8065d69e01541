# cb_logic: clk at 1 MHz (cb_sar) and cfg_clk at 10 MHz (cb_cfg), asynchronous; en, dec and inok
# asynchronous; outputs into kit buffers. Read by the flow at synthesis, and again after the tree
# with ::clock_tree_built set.

current_design cb_logic

set clk_period 1000.0
set cfg_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name cfg_clk -period $cfg_period [get_ports cfg_clk]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}
# no flop of one domain samples the other; they meet only in tg's gates
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks cfg_clk]

# 5 % on every cell and net, both edges of the window
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# each input from a kit buffer, each output into one and its wire
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# cb_sar's outputs: registered, to analog switches; the analog side keeps 80 % of the cycle
set sar_out [get_ports {trim[*] out_en cmp_en cal_en rst strobe done}]
set_output_delay -clock clk -max [expr 0.2 * $clk_period] $sar_out
set_output_delay -clock clk -min 0.0 $sar_out

# tg: a tap flop (cfg_clk) and done (clk) into one gate each, to the taps' cascode switches;
# bounded against each clock at 20 % of its period, the other clock's path false
set tg_out [get_ports {tg[*]}]
set_output_delay -clock clk -max [expr 0.2 * $clk_period] $tg_out
set_output_delay -clock clk -min 0.0 $tg_out
set_output_delay -clock cfg_clk -max [expr 0.2 * $cfg_period] -add_delay $tg_out
set_output_delay -clock cfg_clk -min 0.0 -add_delay $tg_out

# cfg_data, cfg_load: the user's, changed 5 to 70 ns after a rising edge of cfg_clk at the pins
# (at its falling edge, say), read on its rising edge
set cfg_in [get_ports {cfg_data cfg_load}]
set_input_delay -clock cfg_clk -max 70.0 $cfg_in
set_input_delay -clock cfg_clk -min 5.0 $cfg_in

# en, dec, inok: asynchronous to clk, each into its own first stage; en also clears cb_cfg's
# registers, so it is launched by both clocks
set async_in [get_ports {en dec inok}]
set_input_delay -clock clk 0.0 $async_in
set_input_delay -clock cfg_clk 0.0 -add_delay [get_ports en]
# en: asynchronous clear of the two-flop release synchroniser and of cb_cfg's registers, whose
# every flop but the shift register's first holds its cleared value at a cfg_clk edge during the
# release; inok: a two-flop synchroniser; dec: the comparator's latch, settled a cycle after the
# strobe and read on the next edge. None keeps a relation to an edge of a clock, so hold is not
# checked and setup is replaced by a bound of 10 ns on the wire and gates into the first register
# (1 % of clk's period; a cfg_clk edge 10 ns after en's rise counts).
set_false_path -hold -from $async_in
set_max_delay -ignore_clock_latency 10.0 -from $async_in
