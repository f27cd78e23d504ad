// Two-stage synchroniser: Q takes D after two rising edges of CLK.
`ifndef FURL_SYNC2_1_V
`define FURL_SYNC2_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module furl_sync2_1 (
    Q,
    CLK,
    D
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Q;
    input  CLK;
    input  D;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg IQ1;  // stage 1
    reg IQ2;  // stage 2

    always @(posedge CLK) begin
        IQ1 <= D;
        IQ2 <= IQ1;
    end

    assign Q = IQ2;
endmodule
`endcelldefine
`default_nettype wire
`endif
