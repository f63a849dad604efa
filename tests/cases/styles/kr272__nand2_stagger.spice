.subckt kr272__nand2_stagger A B VGND VNB VPB VPWR Y
XMN1 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMN2 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
