// Clock inverter that makes the Razor flops' delayed clock, CLK_DEL = !CLK.
`ifndef FURL_CLKDEL_1_V
`define FURL_CLKDEL_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module furl_clkdel_1 (
    CLK_DEL,
    CLK
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output CLK_DEL;
    input  CLK;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    not not0 (CLK_DEL, CLK);
endmodule
`endcelldefine
`default_nettype wire
`endif
