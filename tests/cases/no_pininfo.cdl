* A schematic without a *.PININFO line: the LEF writer cannot tell inputs from outputs and must refuse it.
.SUBCKT furl_clkdel_1 CLK VGND VNB VPB VPWR CLK_DEL
XMN0 CLK_DEL CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
.ENDS furl_clkdel_1
