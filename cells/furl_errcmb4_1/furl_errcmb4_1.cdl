* furl_errcmb4_1, ERROR_L = E0_L & E1_L & E2_L & E3_L
.SUBCKT furl_errcmb4_1 E0_L E1_L E2_L E3_L VGND VNB VPB VPWR ERROR_L
*.PININFO E0_L:I E1_L:I E2_L:I E3_L:I VGND:I VNB:I VPB:I VPWR:I ERROR_L:O
* NAND4 pull-ups
XMP0 nd E0_L VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
XMP1 nd E1_L VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
XMP2 nd E2_L VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
XMP3 nd E3_L VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
* NAND4 pull-down stack, E0_L nearest nd for the fastest error edge
XMN0 nd E0_L sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 sn1 E1_L sn2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 sn2 E2_L sn3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 sn3 E3_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output inverter
XMP4 ERROR_L nd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
XMN4 ERROR_L nd VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS furl_errcmb4_1
