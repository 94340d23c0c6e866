// one_dff.v: a netlist of one DFFHQNx1_ASAP7_75t_R instance, written for
// the CLASH OpenSTA gate's SPEF and SDF reads (the SPEF and SDF files are
// written by tests/gates-tools.test).
module one_dff (clk, d, qn);
  input clk, d;
  output qn;
  DFFHQNx1_ASAP7_75t_R u1 (.CLK(clk), .D(d), .QN(qn));
endmodule
