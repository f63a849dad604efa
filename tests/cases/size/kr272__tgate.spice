* kr272__tgate source schematic for the kinrow size tests
.subckt kr272__tgate A CLK CLKN VGND VNB VPB VPWR Z
XM1 A CLK Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 A CLKN Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM3 CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XM4 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
