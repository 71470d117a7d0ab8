// ---------------------------------------------------------------
// demo.v  routed demo block of the row cells
// ---------------------------------------------------------------

module lt_demo (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [3:0] d,
    output wire [3:0] q,
    output wire [3:0] q_reset,
    output wire [3:0] q_shift,
    output wire [3:0] q_count
);

    wire       clk_plain;
    wire       clk_reset;
    wire [3:0] d_det;
    wire [3:0] q_det;
    wire [3:0] q_det_n;
    wire [3:0] d_rst;
    wire [3:0] q_rst;
    wire [3:0] q_rst_n;
    wire       clk_shift;
    wire       clk_count;
    wire [3:0] d_shift;
    wire [3:0] d_count;
    wire [3:0] q_shift_n;
    wire [3:0] q_count_n;

    // clock drivers of the two DET banks, kept by dont_touch (keep.tcl)
    lt_clkdrv_4 u_clkdrv_plain (
        .A (clk),
        .X (clk_plain)
    );

    lt_clkdrv_4 u_clkdrv_reset (
        .A (clk),
        .X (clk_reset)
    );

    // clock drivers of the two static banks
    lt_clkdrv_4 u_clkdrv_shift (
        .A (clk),
        .X (clk_shift)
    );

    lt_clkdrv_4 u_clkdrv_count (
        .A (clk),
        .X (clk_count)
    );

    // each bit: load mux, DET flip-flop, inverter, kit flip-flop
    genvar index;
    generate
        for (index = 0; index < 4; index = index + 1) begin : g_bit
            sg13g2_mux2_1 u_hold (
                .A0 (q_det[index]),
                .A1 (d[index]),
                .S  (load),
                .X  (d_det[index])
            );

            lt_detff_1 u_det (
                .D   (d_det[index]),
                .CLK (clk_plain),
                .Q   (q_det[index])
            );

            sg13g2_inv_1 u_inv (
                .A (q_det[index]),
                .Y (q_det_n[index])
            );

            sg13g2_dfrbp_1 u_out (
                .CLK     (clk),
                .D       (q_det_n[index]),
                .RESET_B (rst_n),
                .Q       (q[index]),
                .Q_N     ()
            );
        end
    endgenerate

    // each bit: load mux on Q_N, DET flip-flop with reset, kit flip-flop
    generate
        for (index = 0; index < 4; index = index + 1) begin : g_reset
            sg13g2_mux2_1 u_toggle (
                .A0 (q_rst_n[index]),
                .A1 (d[index]),
                .S  (load),
                .X  (d_rst[index])
            );

            lt_detffr_1 u_det (
                .D       (d_rst[index]),
                .RESET_B (rst_n),
                .CLK     (clk_reset),
                .Q       (q_rst[index]),
                .Q_N     (q_rst_n[index])
            );

            sg13g2_dfrbp_1 u_out (
                .CLK     (clk),
                .D       (q_rst[index]),
                .RESET_B (rst_n),
                .Q       (q_reset[index]),
                .Q_N     ()
            );
        end
    endgenerate

    // static shift chain, each stage driving the next without a buffer,
    // loaded from d[0] or fed back inverted from the last stage
    sg13g2_mux2_1 u_shift_in (
        .A0 (q_shift_n[3]),
        .A1 (d[0]),
        .S  (load),
        .X  (d_shift[0])
    );

    assign d_shift[3:1] = q_shift[2:0];
    assign d_count      = {q_count[2:0], q_count_n[3]};

    generate
        for (index = 0; index < 4; index = index + 1) begin : g_shift
            lt_detffk_1 u_det (
                .D   (d_shift[index]),
                .CLK (clk_shift),
                .Q   (q_shift[index]),
                .Q_N (q_shift_n[index])
            );
        end
    endgenerate

    // static Johnson counter, cleared by rst_n at a clock edge
    generate
        for (index = 0; index < 4; index = index + 1) begin : g_count
            lt_detffkr_1 u_det (
                .D       (d_count[index]),
                .RESET_B (rst_n),
                .CLK     (clk_count),
                .Q       (q_count[index]),
                .Q_N     (q_count_n[index])
            );
        end
    endgenerate

endmodule
