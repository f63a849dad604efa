.subckt kr272__inv_1 A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=655000u
+ l=152000u
.ends
