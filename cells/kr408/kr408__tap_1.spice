.subckt kr408__tap_1 VGND VNB VPB VPWR
* The n-tap joins VPB to VPWR and the p-tap joins VNB to VGND in the layout. The schematic leaves
* them apart, as the kit's tap_1 does, because a tie element here would not simulate.
.ends
