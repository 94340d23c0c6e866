// latch_path.v -- CLASH accuracy check (gate e, timed path through a
// latch): a flip-flop, a latch transparent while CLK is high, and a second
// flip-flop, all on one clock.  ff1's output drives the latch's data
// input, the latch's output drives ff2's data input.  ff1 launches on the
// rising edge; its output reaches the latch while CLK is still high, so
// the latch passes it on through its D -> Q arc and ff2 takes it at the
// next rising edge.  Timed by OpenSTA with templates/sta/path.tcl
// and tests/cases/latch_path.sdc (the path to ff2's D starts at the latch,
// whose D borrows time from the ff1 -> latch path), and run at transistor
// level by templates/deck/latch_path.sp (ff1 -> node mid -> latch -> node
// mid2 -> ff2).
module latch_path (CLK, D, QN);
  input CLK, D;
  output QN;
  wire mid, mid2;
  DFFHQNx1_ASAP7_75t_R ff1 (.CLK(CLK), .D(D), .QN(mid));
  DHLx1_ASAP7_75t_R lat (.CLK(CLK), .D(mid), .Q(mid2));
  DFFHQNx1_ASAP7_75t_R ff2 (.CLK(CLK), .D(mid2), .QN(QN));
endmodule
