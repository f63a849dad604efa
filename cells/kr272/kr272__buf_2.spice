.subckt kr272__buf_2 A VGND VNB VPB VPWR X
XMN0 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMN2 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMP1 X N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMP2 X N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ends
