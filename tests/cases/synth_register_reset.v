// ---------------------------------------------------------------
// synth_register_reset.v  rising-edge register with reset
// ---------------------------------------------------------------

module synth_register_reset (
  input  clk,
  input  rst_n,
  input  d,
  output reg q
);

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 1'b0;
    else
      q <= d;

endmodule
