.subckt kr272__mux2_low A0 A1 S VGND VNB VPB VPWR X
XMN1 s_bar S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 s_bar S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN2 foot0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 pick_n s_bar foot0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 head0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP3 pick_n S head0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN4 pick_n S foot1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 foot1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 pick_n s_bar head1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP5 head1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN6 X pick_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 X pick_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
