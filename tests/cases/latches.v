// latches.v: a small design for the CLASH Yosys gate with level-sensitive
// latches of both enable polarities, written for the tests.  Two latches
// are transparent while their enable is high (Yosys's $_DLATCH_P_) and one
// while its enable is low ($_DLATCH_N_); the second high latch takes the
// first one's output.  The latches name Yosys's own cells (read with
// read_verilog -icells): an always @* latch would make Yosys warn that it
// inferred a latch, and the gate counts every warning as a problem.
module latches (input enh, input enl, input dh, input dl, output qh, output ql);
  wire m;
  \$_DLATCH_P_ lh1 (.E(enh), .D(dh), .Q(m));
  \$_DLATCH_P_ lh2 (.E(enh), .D(m), .Q(qh));
  \$_DLATCH_N_ ll (.E(enl), .D(dl), .Q(ql));
endmodule
