* reader test netlist with both size forms
.SUBCKT kr272__nand2_1 A B VGND VNB VPB
+ VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XM1 Y A net1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 net1 B VGND VNB nfet_01v8 w=650000u
+ l=150000u
MMP1 Y A VPWR VPB pfet_01v8_hvt m=2 w=1e+06u l=0.15 mult=1 sa=0.265
+ sb=0.265
XM4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15 $ inline comment
C1 Y VGND 0.1f
R1 net1 net2 10
Xload Y Z VGND VPWR kr272__inv_1
.ENDS kr272__nand2_1

.subckt kr272__inv_1 A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
.end
