.subckt kr408__fill_2 VGND VNB VPB VPWR
.ends
