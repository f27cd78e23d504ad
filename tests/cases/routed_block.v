// An eight-bit Razor accumulator on kit logic, whose sum is held in Furl's Razor flops, and its error count
// carried into a second clock domain.
module razor_accumulator (
    input  wire       CLK,
    input  wire       CLK2,
    input  wire [7:0] a,
    output wire [7:0] sum,
    output wire       stall,
    output wire       error_toggle_sync
);
    wire [1:0] clk_del;
    wire [7:0] error_l;
    wire [1:0] group_error_l;
    wire       restore;
    reg  [7:0] a_q;

    // local delayed clocks, one for each four flops
    furl_clkdel_1 clock_delay_0 (.CLK(CLK), .CLK_DEL(clk_del[0]));
    furl_clkdel_1 clock_delay_1 (.CLK(CLK), .CLK_DEL(clk_del[1]));

    // input register, held while the stage recovers
    always @(posedge CLK)
        if (!stall)
            a_q <= a;

    wire [7:0] sum_next = sum + a_q;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : bit_
            furl_rzdfxtp_1 flop (
                .CLK(CLK), .CLK_DEL(clk_del[i / 4]), .D(sum_next[i]), .RESTORE(restore),
                .Q(sum[i]), .ERROR_L(error_l[i])
            );
        end
    endgenerate

    // error tree
    furl_errcmb4_1 error_tree_0 (.E0_L(error_l[0]), .E1_L(error_l[1]), .E2_L(error_l[2]), .E3_L(error_l[3]),
                                 .ERROR_L(group_error_l[0]));
    furl_errcmb4_1 error_tree_1 (.E0_L(error_l[4]), .E1_L(error_l[5]), .E2_L(error_l[6]), .E3_L(error_l[7]),
                                 .ERROR_L(group_error_l[1]));
    assign restore = !(group_error_l[0] & group_error_l[1]);
    assign stall = restore;

    // error toggle on CLK, carried into CLK2's domain as a level
    reg error_toggle;
    always @(posedge CLK)
        if (restore)
            error_toggle <= !error_toggle;

    furl_sync2_1 error_sync (.CLK(CLK2), .D(error_toggle), .Q(error_toggle_sync));
endmodule
