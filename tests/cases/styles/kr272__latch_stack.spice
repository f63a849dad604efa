.subckt kr272__latch_stack CLK D VGND VNB VPB VPWR Q
XMN1 clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN2 clk_b clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 clk_b clk_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN3 in_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 hold_n clk_b in_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 in_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP4 hold_n clk_n in_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN5 hold_n clk_n back_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 back_n Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 hold_n clk_b back_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP6 back_p Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN7 Q hold_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 Q hold_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
