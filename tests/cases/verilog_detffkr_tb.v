// ---------------------------------------------------------------
// verilog_detffkr_tb.v  lt_detffkr_1 stores D & RESET_B at both edges
// ---------------------------------------------------------------

// Delays of verilog_static.lib at the named point lie between 0.21
// and 0.38 ns, so the outputs are read 0.15 ns and 0.6 ns after each edge.

`timescale 1ns/1ps
module verilog_detffkr_tb;
  reg  d       = 1'b0;
  reg  reset_b = 1'b1;
  reg  clk     = 1'b0;
  wire q, q_n;
  integer errors = 0;
  integer checks = 0;

  lt_detffkr_1 dut (.D(d), .RESET_B(reset_b), .CLK(clk), .Q(q), .Q_N(q_n));

  task look(input expected, input [8*32-1:0] label);
    begin
      checks = checks + 1;
      if (q !== expected || q_n !== ~expected) begin
        errors = errors + 1;
        $display("FAIL %0s: q=%b q_n=%b, expected %b at %0.3f ns", label, q, q_n, expected, $realtime);
      end
    end
  endtask

  task edge_to(input level, input expected_before, input expected_after,
               input [8*32-1:0] label);
    begin
      clk = level;
      #0.15 look(expected_before, label);
      #0.45 look(expected_after, label);
    end
  endtask

  initial begin
    #2  d = 1'b1;
    #2  edge_to(1'b1, 1'b0, 1'b1, "rising edge takes 1");
    #1  reset_b = 1'b0;
    #0.5 look(1'b1, "reset waits for an edge");
    #1  edge_to(1'b0, 1'b1, 1'b0, "falling edge resets");
    #1  reset_b = 1'b1;
    #1  edge_to(1'b1, 1'b0, 1'b1, "rising edge takes 1 again");
    #1  reset_b = 1'b0;
    #0.5 reset_b = 1'b1;
    #1  look(1'b1, "a pulse between edges is lost");
    #1  edge_to(1'b0, 1'b1, 1'b1, "falling edge keeps 1");
    #1  reset_b = 1'b0;
    #1  edge_to(1'b1, 1'b1, 1'b0, "rising edge resets");
    #1  d = 1'b0;
    #1  reset_b = 1'b1;
    #1  edge_to(1'b0, 1'b0, 1'b0, "falling edge takes 0");
    #2;
    if (errors == 0)
      $display("PASS %0d checks", checks);
    $finish;
  end
endmodule
