// shift4.v: a small sequential design for the CLASH Yosys gate, written
// for the tests.  Four rising-edge flops: a 4-bit shift register whose
// input is the serial input xored with the last stage (feedback logic).
module shift4 (input clk, input din, output dout);
  reg [3:0] q;
  always @(posedge clk)
    q <= {q[2:0], din ^ q[3]};
  assign dout = q[3];
endmodule
