.subckt kr272__latch_reset D GATE RESET_B VGND VNB VPB VPWR Q
XMN1 clk_n GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 clk_n GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN2 clk_b clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 clk_b clk_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN3 foot RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN4 data_in D foot VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN5 mem clk_b data_in VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMP3 data_up D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 mem clk_n data_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN6 mem clk_n feed_down VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMN7 feed_down Q foot VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMP5 mem clk_b feed_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 feed_up Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 mem RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 Q mem VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 Q mem VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
