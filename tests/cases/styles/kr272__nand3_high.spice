.subckt kr272__nand3_high A B C VGND VNB VPB VPWR Y
XMN1 pull_a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN2 pull_b B pull_a VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 Y C pull_b VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
.ends
