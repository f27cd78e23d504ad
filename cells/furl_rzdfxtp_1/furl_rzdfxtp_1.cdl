* furl_rzdfxtp_1, Razor flip-flop: main flop on CLK, shadow latch on CLK_DEL, ERROR_L low on a late D
.SUBCKT furl_rzdfxtp_1 CLK CLK_DEL D RESTORE VGND VNB VPB VPWR ERROR_L Q
*.PININFO CLK:I CLK_DEL:I D:I RESTORE:I VGND:I VNB:I VPB:I VPWR:I ERROR_L:O Q:O
* clock inverters: clk_n for the latches beside CLK itself, and CLK_DEL inverted for the select latch
XMN0 clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 clk_del_n CLK_DEL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 clk_del_n CLK_DEL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master latch, open while CLK is low: clocked input inverter
XMN2 master_n D master_in_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 master_in_n clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 master_n D master_in_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 master_in_p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master latch: clocked feedback inverter from the restore multiplexer, driving while CLK is high
XMN4 master_n restore_mux master_fb_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 master_fb_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 master_n restore_mux master_fb_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 master_fb_p clk_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master latch: forward inverter to the multiplexer
XMN6 master master_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 master master_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* restore multiplexer in the master's feedback: restore_mux = select ? shadow : master
XMN7 master select_n restore_mux VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 master select restore_mux VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 shadow select restore_mux VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 shadow select_n restore_mux VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave latch, open while CLK is high: transmission gate, forward inverter
XMN9 master CLK main_q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 master clk_n main_q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN10 slave_n main_q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 slave_n main_q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave latch: clocked feedback inverter, driving while CLK is low
XMN11 main_q slave_n slave_fb_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 slave_fb_n clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 main_q slave_n slave_fb_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP12 slave_fb_p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output driver
XMN13 Q slave_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP13 Q slave_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* restore-select latch, open while CLK_DEL is high: clocked input inverter
XMN14 select_n RESTORE select_in_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 select_in_n CLK_DEL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 select_n RESTORE select_in_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP15 select_in_p clk_del_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* restore-select latch: keeper with a long-channel pull-up and its pull-down cut while the latch is open,
* and forward inverter
XMN16 select_n select select_fb_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMN17 select_fb_n clk_del_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP16 select_n select VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
XMN18 select select_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP17 select select_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* shadow latch, open while CLK_DEL is low and the select is clear: input inverter gated by both
XMN19 shadow_n D shadow_in_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN20 shadow_in_b select_n shadow_in_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN21 shadow_in_a clk_del_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP18 shadow_n D shadow_in_d VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP19 shadow_in_d select shadow_in_c VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP20 shadow_in_c CLK_DEL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* shadow latch: keeper with a long-channel pull-up and its pull-down cut while the shadow is open, and
* forward inverter
XMN22 shadow_n shadow shadow_fb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMN23 shadow_fb CLK_DEL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN24 shadow_fb select VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP21 shadow_n shadow VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
XMN25 shadow shadow_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP22 shadow shadow_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* metastability detector: Inv_n (strong nfet, low threshold), Inv_p (strong pfet, high threshold). Inv_p's
* pull-down is two short nfets in series, whose threshold follows the latches' balance level over temperature
* where a long nfet's does not.
XMN26 detect_lo main_q VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP23 detect_lo main_q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.60
XMN27 detect_hi main_q detect_hi_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN38 detect_hi_stack main_q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP24 detect_hi main_q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.28 l=0.15
* detector output: detect = !detect_lo & detect_hi, high while main_q lies between the thresholds
XMN28 detect_hi_n detect_hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP25 detect_hi_n detect_hi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN29 detect detect_lo VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN30 detect detect_hi_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP26 detect_or detect_hi_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP27 detect detect_lo detect_or VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* comparator: a local inverter of the shadow, then mismatch = main_q ^ shadow
XMN31 shadow_nx shadow VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP28 shadow_nx shadow VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN32 mismatch shadow mismatch_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN33 mismatch_a main_q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN34 mismatch shadow_nx mismatch_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN35 mismatch_b slave_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP29 mismatch_p main_q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP30 mismatch_p shadow VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP31 mismatch slave_n mismatch_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP32 mismatch shadow_nx mismatch_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* error output: ERROR_L = !(mismatch | detect)
XMN36 ERROR_L mismatch VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN37 ERROR_L detect VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP33 error_or mismatch VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP34 ERROR_L detect error_or VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS furl_rzdfxtp_1
