// Razor flip-flop with a shadow latch on CLK_DEL, restore from the shadow and ERROR_L = !(Q ^ shadow).
`ifndef FURL_RZDFXTP_1_V
`define FURL_RZDFXTP_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module furl_rzdfxtp_1 (
    ERROR_L,
    Q,
    CLK,
    CLK_DEL,
    D,
    RESTORE
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output ERROR_L;
    output Q;
    input  CLK;
    input  CLK_DEL;
    input  D;
    input  RESTORE;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg IQ;   // main flip-flop
    reg IQR;  // restore select
    reg IQS;  // shadow

    // restore select, open while CLK_DEL is high
    always @*
        if (CLK_DEL)
            IQR = RESTORE;

    // shadow, open while CLK_DEL is low and no restore is selected
    always @*
        if (!CLK_DEL && !IQR)
            IQS = D;

    // main flip-flop
    always @(posedge CLK)
        IQ <= IQR ? IQS : D;

    assign Q = IQ;
    assign ERROR_L = !(IQ ^ IQS);
endmodule
`endcelldefine
`default_nettype wire
`endif
