// path.v -- CLASH accuracy check (gate e, timed path): two flip-flops on
// one clock, ff1's output drives ff2's data input.  Timed by OpenSTA with
// templates/sta/path.tcl and tests/cases/path.sdc, and run at transistor
// level by templates/deck/path.sp (ff1 -> node mid -> ff2).
module path (CLK, D, QN);
  input CLK, D;
  output QN;
  wire mid;
  DFFHQNx1_ASAP7_75t_R ff1 (.CLK(CLK), .D(D), .QN(mid));
  DFFHQNx1_ASAP7_75t_R ff2 (.CLK(CLK), .D(mid), .QN(QN));
endmodule
