.subckt kr272__inv_1 A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.652 l=0.15
.ends
