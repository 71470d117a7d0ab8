// ---------------------------------------------------------------
// synth_register.v  one rising-edge register
// ---------------------------------------------------------------

module synth_register (
  input  clk,
  input  d,
  output reg q
);

  always @(posedge clk)
    q <= d;

endmodule
