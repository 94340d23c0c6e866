// tworeset.v: a design for the CLASH Yosys gate with two kinds of flops,
// written for the tests: three plain rising-edge flops and one rising-edge
// flop with an asynchronous reset.  A library whose only flop has no reset
// maps the three plain ones and cannot map the fourth.
module tworeset (input clk, input rstn, input din, output dout, output dr);
  reg [2:0] q;
  reg r;
  always @(posedge clk)
    q <= {q[1:0], din ^ q[2]};
  always @(posedge clk or negedge rstn)
    if (!rstn)
      r <= 1'b0;
    else
      r <= q[2];
  assign dout = q[2];
  assign dr = r;
endmodule
