// ---------------------------------------------------------------
// verilog_detff_tb.v  Q of lt_detff_1 at both clock edges
// ---------------------------------------------------------------

// Delays of verilog_detff.lib at the named point lie between 0.17
// and 0.19 ns, so Q is read 0.15 ns and 0.25 ns after each edge.

`timescale 1ns/1ps
module verilog_detff_tb;
  reg  d   = 1'b0;
  reg  clk = 1'b0;
  wire q;
  integer errors = 0;
  integer checks = 0;

  lt_detff_1 dut (.D(d), .CLK(clk), .Q(q));

  task look(input expected, input [8*32-1:0] label);
    begin
      checks = checks + 1;
      if (q !== expected) begin
        errors = errors + 1;
        $display("FAIL %0s: q=%b, expected %b at %0.3f ns", label, q, expected, $realtime);
      end
    end
  endtask

  task edge_to(input level, input expected_before, input expected_after,
               input [8*32-1:0] label);
    begin
      clk = level;
      #0.15 look(expected_before, label);
      #0.10 look(expected_after, label);
    end
  endtask

  initial begin
    #2  d = 1'b1;
    #2  edge_to(1'b1, 1'b0, 1'b1, "rising edge takes 1");
    #1  d = 1'b0;
    #0.5 look(1'b1, "D change between edges");
    #1  edge_to(1'b0, 1'b1, 1'b0, "falling edge takes 0");
    #2  edge_to(1'b1, 1'b0, 1'b0, "rising edge keeps 0");
    #1  d = 1'b1;
    #1  edge_to(1'b0, 1'b0, 1'b1, "falling edge takes 1");
    #1  d = 1'b0;
    #1  edge_to(1'b1, 1'b1, 1'b0, "rising edge takes 0");
    #2;
    if (errors == 0)
      $display("PASS %0d checks", checks);
    $finish;
  end
endmodule
