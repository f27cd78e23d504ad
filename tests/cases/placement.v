// An eight-bit Razor stage: the AND of two words into furl_rzdfxtp_1 flops clocked through one furl_clkdel_1,
// with their error flags combined by two furl_errcmb4_1 and the first group's flag carried to CLK2 by a
// furl_sync2_1.
module razor_stage (CLK, CLK2, restore, a, b, q, error_l, error_sync);
  input CLK;
  input CLK2;
  input restore;
  input [7:0] a;
  input [7:0] b;
  output [7:0] q;
  output [1:0] error_l;
  output error_sync;

  wire clk_del;
  wire restore_q;
  wire [7:0] and_n;
  wire [7:0] d;
  wire [7:0] flop_error_l;

  furl_clkdel_1 clock_delay (.CLK(CLK), .CLK_DEL(clk_del));
  sky130_fd_sc_hd__dfxtp_1 restore_reg (.CLK(CLK), .D(restore), .Q(restore_q));

  sky130_fd_sc_hd__nand2_1 nand_0 (.A(a[0]), .B(b[0]), .Y(and_n[0]));
  sky130_fd_sc_hd__inv_1 inv_0 (.A(and_n[0]), .Y(d[0]));
  furl_rzdfxtp_1 flop_0 (.CLK(CLK), .CLK_DEL(clk_del), .D(d[0]), .RESTORE(restore_q), .Q(q[0]), .ERROR_L(flop_error_l[0]));
  sky130_fd_sc_hd__nand2_1 nand_1 (.A(a[1]), .B(b[1]), .Y(and_n[1]));
  sky130_fd_sc_hd__inv_1 inv_1 (.A(and_n[1]), .Y(d[1]));
  furl_rzdfxtp_1 flop_1 (.CLK(CLK), .CLK_DEL(clk_del), .D(d[1]), .RESTORE(restore_q), .Q(q[1]), .ERROR_L(flop_error_l[1]));
  sky130_fd_sc_hd__nand2_1 nand_2 (.A(a[2]), .B(b[2]), .Y(and_n[2]));
  sky130_fd_sc_hd__inv_1 inv_2 (.A(and_n[2]), .Y(d[2]));
  furl_rzdfxtp_1 flop_2 (.CLK(CLK), .CLK_DEL(clk_del), .D(d[2]), .RESTORE(restore_q), .Q(q[2]), .ERROR_L(flop_error_l[2]));
  sky130_fd_sc_hd__nand2_1 nand_3 (.A(a[3]), .B(b[3]), .Y(and_n[3]));
  sky130_fd_sc_hd__inv_1 inv_3 (.A(and_n[3]), .Y(d[3]));
  furl_rzdfxtp_1 flop_3 (.CLK(CLK), .CLK_DEL(clk_del), .D(d[3]), .RESTORE(restore_q), .Q(q[3]), .ERROR_L(flop_error_l[3]));
  sky130_fd_sc_hd__nand2_1 nand_4 (.A(a[4]), .B(b[4]), .Y(and_n[4]));
  sky130_fd_sc_hd__inv_1 inv_4 (.A(and_n[4]), .Y(d[4]));
  furl_rzdfxtp_1 flop_4 (.CLK(CLK), .CLK_DEL(clk_del), .D(d[4]), .RESTORE(restore_q), .Q(q[4]), .ERROR_L(flop_error_l[4]));
  sky130_fd_sc_hd__nand2_1 nand_5 (.A(a[5]), .B(b[5]), .Y(and_n[5]));
  sky130_fd_sc_hd__inv_1 inv_5 (.A(and_n[5]), .Y(d[5]));
  furl_rzdfxtp_1 flop_5 (.CLK(CLK), .CLK_DEL(clk_del), .D(d[5]), .RESTORE(restore_q), .Q(q[5]), .ERROR_L(flop_error_l[5]));
  sky130_fd_sc_hd__nand2_1 nand_6 (.A(a[6]), .B(b[6]), .Y(and_n[6]));
  sky130_fd_sc_hd__inv_1 inv_6 (.A(and_n[6]), .Y(d[6]));
  furl_rzdfxtp_1 flop_6 (.CLK(CLK), .CLK_DEL(clk_del), .D(d[6]), .RESTORE(restore_q), .Q(q[6]), .ERROR_L(flop_error_l[6]));
  sky130_fd_sc_hd__nand2_1 nand_7 (.A(a[7]), .B(b[7]), .Y(and_n[7]));
  sky130_fd_sc_hd__inv_1 inv_7 (.A(and_n[7]), .Y(d[7]));
  furl_rzdfxtp_1 flop_7 (.CLK(CLK), .CLK_DEL(clk_del), .D(d[7]), .RESTORE(restore_q), .Q(q[7]), .ERROR_L(flop_error_l[7]));

  furl_errcmb4_1 error_low (.E0_L(flop_error_l[0]), .E1_L(flop_error_l[1]), .E2_L(flop_error_l[2]), .E3_L(flop_error_l[3]), .ERROR_L(error_l[0]));
  furl_errcmb4_1 error_high (.E0_L(flop_error_l[4]), .E1_L(flop_error_l[5]), .E2_L(flop_error_l[6]), .E3_L(flop_error_l[7]), .ERROR_L(error_l[1]));
  furl_sync2_1 error_sync_0 (.CLK(CLK2), .D(error_l[0]), .Q(error_sync));
endmodule
