# latch_path.sdc -- constraints of the CLASH timed-path check through a
# latch (gate e) on tests/cases/latch_path.v.  Units: ps and fF
# (templates/sta/path.tcl sets them with set_cmd_units before
# reading this file).  The same constraints as path.sdc: zero input and
# output delays, no derate, a propagated clock whose input transition is
# the slew the cells see.  The latch's enable is the same clock (same
# period): it opens at the rising edge that launches ff1, so ff1's output
# arrives while it is transparent.
create_clock -name clk -period 1000 [get_ports CLK]
set_propagated_clock [get_clocks clk]
set_input_transition 20 [get_ports CLK]
set_input_delay 0 -clock clk [get_ports D]
set_output_delay 0 -clock clk [get_ports QN]
set_load 1.0 [get_ports QN]
