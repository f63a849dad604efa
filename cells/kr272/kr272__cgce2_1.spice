.subckt kr272__cgce2_1 A B CK CKN VGND VNB VPB VPWR Y
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMN2 n2 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMN3 Y CK n2 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMP2 p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XMP3 Y CKN p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ends
