* A target schematic with its pMOS line cut off after two terminals (a test input).
.subckt kr408__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.16 l=0.15
XMP Y A
.ends
