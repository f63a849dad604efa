.subckt kr272__ce2_1 A B VGND VNB VPB VPWR Y
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMN2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ends
