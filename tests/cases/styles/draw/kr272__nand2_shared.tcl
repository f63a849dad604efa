source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__nand2_shared
set width 368

# WELLS AND RAILS
rails $width
rect pwell 29 21 342 199

# DIFFUSION
rect ndiff 44 49 324 173
rect pdiff 44 297 324 497

# POLY
rect poly 120 21 150 523
rect poly 36 205 150 271
rect poly 218 21 248 523
rect poly 218 205 332 271
rect scnmos 120 49 150 173
rect scnmos 218 49 248 173
rect scpmoshvt 120 297 150 497
rect scpmoshvt 218 297 248 497

# CONTACTS
foreach x {66 268} {
    foreach y {61 129} {cut ndiffc $x $y}
}
foreach x {66 167 268} {
    foreach y {311 379 447} {cut pdiffc $x $y}
}
cut polycont 56 215
cut polycont 276 215

# LOCAL INTERCONNECT
rect locali 62 -17 104 179
rect locali 160 57 318 179
rect locali 163 179 205 297
rect locali 151 297 217 493
rect locali 62 295 104 527
rect locali 264 295 306 527
rect locali 22 213 106 261
rect locali 260 213 346 261

# PORTS
# Rail labels first, to keep the label order of the .mag
rail_labels $width 3 6
pin A 1 input 322 238
pin B 2 input 46 238
supplies 3 {VGND VNB VPWR VPB}
pin Y 7 output 230 102
finish $width
