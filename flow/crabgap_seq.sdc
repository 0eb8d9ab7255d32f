# crabgap_seq constraints
current_design crabgap_seq

# Clock of the wake bench (10 MHz, 1 ns edges)
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Bench sources and loads
set_input_transition 1.0 [all_inputs]
set_load 0.02 [all_outputs]

# Registered outputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {KICK PRE READY}]
set_output_delay -min 0.0 -clock clk [get_ports {KICK PRE READY}]

# PD is released with no regard to CLK and ALIVE comes from the analog detector, so a
# setup or hold check against clk means nothing for either. Their zero delays on clk only
# tie them to the clock (EN and EN1V0_ON too, which PD drives through a gate), and the two
# exceptions below replace both checks by a bound of a tenth of a period. It covers PD to
# EN, to every reset pin and to the clock gate's enable, and ALIVE to the first flop of its
# synchroniser.
set_input_delay 0.0 -clock clk [get_ports {PD ALIVE}]
set_output_delay 0.0 -clock clk [get_ports {EN EN1V0_ON}]
set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from [get_ports {PD ALIVE}]
set_false_path -hold -from [get_ports {PD ALIVE}]

# EN1V0 latch
# PD is the latch's enable, so it gets a clock of its own, unrelated to clk, and EN1V0 is
# tied to it with the same bound as PD and ALIVE, up to the latch's D. Holding EN1V0 past
# the fall of PD is up to the chip. The clock is created once the clock tree is built
# (flow/post_cts.tcl sources this file again), because the tree builder would take PD for
# a clock net and buffer its resets and EN1V0_ON as a tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name pd -period $clk_period [get_ports PD]
  set_clock_groups -asynchronous -group clk -group pd
  set_input_delay 0.0 -clock pd [get_ports EN1V0]
  set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from [get_ports EN1V0]
  set_false_path -hold -from [get_ports EN1V0]
}

# On-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
