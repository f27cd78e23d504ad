* furl_clkdel_1: the local delayed clock of Furl's Razor flip-flops, CLK_DEL = !CLK.
* A clock inverter with balanced edges: two hvt pull-up fingers of 1.0 um against one pull-down of 0.60 um,
* sized for the CLK_DEL pins of four Razor flops and their local wire, about 20 fF.
.SUBCKT furl_clkdel_1 CLK VGND VNB VPB VPWR CLK_DEL
*.PININFO CLK:I VGND:I VNB:I VPB:I VPWR:I CLK_DEL:O
XMN0 CLK_DEL CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP0 CLK_DEL CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 CLK_DEL CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS furl_clkdel_1
