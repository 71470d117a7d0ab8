// ---------------------------------------------------------------
// synth_register_falling.v  one falling-edge register
// ---------------------------------------------------------------

module synth_register_falling (
  input  clk,
  input  d,
  output reg q
);

  always @(negedge clk)
    q <= d;

endmodule
