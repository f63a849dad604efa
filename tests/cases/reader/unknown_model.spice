.subckt kr272__conb_1 HI LO VGND VPWR
XR0 VGND LO sky130_fd_pr__res_generic_po w=0.48 l=0.045
.ends
