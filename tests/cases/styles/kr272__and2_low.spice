.subckt kr272__and2_low A B VGND VNB VPB VPWR X
XMN1 a_bar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 a_bar A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN2 b_bar B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 b_bar B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN3 X a_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X b_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 stack a_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 X b_bar stack VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
