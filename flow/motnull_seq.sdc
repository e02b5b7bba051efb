# Motnull sequencer constraints (ns, pF)
current_design motnull_seq

# 100 MHz clock. Both edges launch and capture, so many paths get half a period.
create_clock -name clk -period 10 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
# the converter's clock buffer ends in an inverter of about this size
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]
# the largest switch driver (wn = 4) and its wire
set_load 0.02 [all_outputs]

# Comparator decisions
# comp1 and comp2 reach the sequencer 1.5 ns after the rising edge on which the
# comparators fired, and the falling edge captures them, so they get 3.5 ns inside.
set decisions [get_ports {comp1 comp2}]
set_input_delay 1.5 -clock clk $decisions

# Asynchronous inputs
# RST_N, BIAS_OK, CAL_START, TRIM_LOAD and TRIM_IN change at any time. We give them the
# decisions' 1.5 ns after the rising edge, which keeps the release of reset and the
# synchronisers' first stages within one half period. A hold or removal check has no
# meaning for an input with no clock, so it is cut.
set asynchronous [get_ports {rst_n bias_ok cal_start trim_load trim_in[*]}]
set_input_delay 1.5 -clock clk $asynchronous
set_false_path -hold -from $asynchronous

# Phase and code outputs
# Every output must settle within seq_delay of the edge that launched it, clock tree
# included, because the converter's switch drivers see it that long after that edge.
# The whole-converter decks set seq_delay, and the flow script passes it on in ns.
# The opposite edge follows half a period after the launch, so an output delay of
# 5 ns - seq_delay against both edges leaves exactly seq_delay. The same-edge checks
# are 5 ns looser and never bind.
if {![info exists ::env(MOTNULL_SEQ_DELAY)]} {
  error "MOTNULL_SEQ_DELAY is not set"
}
set seq_delay $::env(MOTNULL_SEQ_DELAY)
set output_delay [expr {5.0 - $seq_delay}]
set_output_delay -max $output_delay -clock clk [all_outputs]
set_output_delay -max $output_delay -clock clk -clock_fall -add_delay [all_outputs]
