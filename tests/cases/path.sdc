# path.sdc -- constraints of the CLASH timed-path check (gate e) on
# tests/cases/path.v.  Units: ps and fF (templates/sta/path.tcl sets
# them with set_cmd_units before reading this file).  The input and output
# delays are zero and no derate is set, as the specification's path check
# asks; the clock is propagated so that the input transition on CLK is the
# slew the flops see (an ideal clock would have zero slew).
# ::clash::check::readSdc reads these values for the transistor-level deck;
# tests/gates-accuracy.test compares them with the specification's.
create_clock -name clk -period 1000 [get_ports CLK]
set_propagated_clock [get_clocks clk]
set_input_transition 20 [get_ports CLK]
set_input_delay 0 -clock clk [get_ports D]
set_output_delay 0 -clock clk [get_ports QN]
set_load 1.0 [get_ports QN]
