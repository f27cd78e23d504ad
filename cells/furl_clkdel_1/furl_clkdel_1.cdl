* furl_clkdel_1, CLK_DEL = !CLK
.SUBCKT furl_clkdel_1 CLK VGND VNB VPB VPWR CLK_DEL
*.PININFO CLK:I VGND:I VNB:I VPB:I VPWR:I CLK_DEL:O
XMN0 CLK_DEL CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP0 CLK_DEL CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 CLK_DEL CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS furl_clkdel_1
