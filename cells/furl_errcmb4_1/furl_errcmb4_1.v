// Active-low OR of four Razor error flags, ERROR_L = E0_L & E1_L & E2_L & E3_L.
`ifndef FURL_ERRCMB4_1_V
`define FURL_ERRCMB4_1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module furl_errcmb4_1 (
    ERROR_L,
    E0_L,
    E1_L,
    E2_L,
    E3_L
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output ERROR_L;
    input  E0_L;
    input  E1_L;
    input  E2_L;
    input  E3_L;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    and and0 (ERROR_L, E0_L, E1_L, E2_L, E3_L);
endmodule
`endcelldefine
`default_nettype wire
`endif
