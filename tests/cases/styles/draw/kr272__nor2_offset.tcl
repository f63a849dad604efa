source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__nor2_offset
set width 368

# WELLS AND RAILS
rails $width
rect pwell 29 21 342 199

# DIFFUSION
rect ndiff 40 53 340 173
rect pdiff 40 297 340 497

# POLY
rect poly 112 27 142 523
rect poly 30 205 142 271
rect poly 234 27 264 523
rect poly 234 205 347 271
rect scnmos 112 53 142 173
rect scnmos 234 53 264 173
rect scpmoshvt 112 297 142 497
rect scpmoshvt 234 297 264 497

# CONTACTS
# Columns sit toward one side of each strip, and low in the pMOS
foreach x {52 187 294} {
    foreach y {63 131} {cut ndiffc $x $y}
}
foreach x {52 294} {
    foreach y {305 373 441} {cut pdiffc $x $y}
}
cut polycont 50 215
cut polycont 297 215

# LOCAL INTERCONNECT
rect locali 36 -17 102 169
rect locali 290 -17 332 181
rect locali 36 301 102 527
rect locali 171 59 247 493
rect locali 171 301 344 493
rect locali 22 213 100 261
rect locali 281 215 347 261

# PORTS
# Rail labels first, to keep the label order of the .mag
rail_labels $width 3 6
pin A 1 input 46 238
pin B 2 input 322 238
supplies 3 {VGND VNB VPWR VPB}
pin Y 7 output 230 238
finish $width
