* A *.PININFO line with a direction that is none of I, O, B: the LEF writer must refuse it.
.SUBCKT furl_clkdel_1 CLK VGND VNB VPB VPWR CLK_DEL
*.PININFO CLK:X VGND:I VNB:I VPB:I VPWR:I CLK_DEL:O
XMN0 CLK_DEL CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
.ENDS furl_clkdel_1
