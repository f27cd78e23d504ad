* furl_sync2_1, two-stage synchroniser: Q = D after two rising edges of CLK
.SUBCKT furl_sync2_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock buffer for both stages: clk_n = !CLK, clk_p = !clk_n
XMN0 clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 clk_p clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 clk_p clk_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* input inverter
XMN2 d_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 d_n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* STAGE 1
* master latch, open while CLK is low: transmission gate, forward inverter, keeper clocked while CLK is high
XMN3 d_n clk_n stage1_master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 d_n clk_p stage1_master VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 stage1_master_n stage1_master VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 stage1_master_n stage1_master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN5 stage1_master clk_p stage1_master_hold_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 stage1_master_hold_n stage1_master_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 stage1_master clk_n stage1_master_hold_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 stage1_master_hold_p stage1_master_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave latch, open while CLK is high: transmission gate, forward inverter, keeper clocked while CLK is low
XMN7 stage1_master_n clk_p stage1_slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 stage1_master_n clk_n stage1_slave VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 stage1_slave_n stage1_slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP8 stage1_slave_n stage1_slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN9 stage1_slave clk_n stage1_slave_hold_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 stage1_slave_hold_n stage1_slave_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 stage1_slave clk_p stage1_slave_hold_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 stage1_slave_hold_p stage1_slave_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* STAGE 2, whose transmission gate takes stage1_slave_n, stage 1's output, in place of an input inverter
XMN11 stage1_slave_n clk_n stage2_master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 stage1_slave_n clk_p stage2_master VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN12 stage2_master_n stage2_master VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 stage2_master_n stage2_master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN13 stage2_master clk_p stage2_master_hold_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN14 stage2_master_hold_n stage2_master_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 stage2_master clk_n stage2_master_hold_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP14 stage2_master_hold_p stage2_master_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN15 stage2_master_n clk_p stage2_slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP15 stage2_master_n clk_n stage2_slave VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN16 stage2_slave_n stage2_slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP16 stage2_slave_n stage2_slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN17 stage2_slave clk_n stage2_slave_hold_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN18 stage2_slave_hold_n stage2_slave_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP17 stage2_slave clk_p stage2_slave_hold_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP18 stage2_slave_hold_p stage2_slave_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output driver
XMN19 Q stage2_slave_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP19 Q stage2_slave_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS furl_sync2_1
