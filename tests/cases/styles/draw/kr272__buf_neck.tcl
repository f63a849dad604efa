source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__buf_neck
set width 552

# WELLS AND RAILS
rails $width
rect pwell 29 21 526 201

# FIRST INVERTER, NECKED NMOS
rect ndiff 36 47 95 93
rect ndiff 36 93 110 177
rect ndiff 140 93 214 177
rect ndiff 155 47 214 93
rect pdiff 36 369 214 497
rect poly 110 67 140 523
rect poly 30 205 140 271
rect scnmos 110 93 140 177
rect scpmoshvt 110 369 140 497

# SECOND INVERTER, CONTACTS ON NARROWER DIFFUSION
rect ndiff 268 65 482 141
rect ndiff 310 49 440 157
rect pdiff 268 309 482 497
rect poly 360 23 390 523
rect poly 280 205 390 271
rect scnmos 360 49 390 157
rect scpmoshvt 360 309 390 497

# CONTACTS
foreach x {50 166} {
    foreach y {59 127} {cut ndiffc $x $y}
    foreach y {381 449} {cut pdiffc $x $y}
}
foreach x {276 440} {cut ndiffc $x 86}
foreach x {290 436} {
    foreach y {318 386 454} {cut pdiffc $x $y}
}
cut polycont 50 215
cut polycont 300 215

# LOCAL INTERCONNECT
rect locali 46 -17 88 177
rect locali 46 365 88 527
rect locali 22 213 100 261
rect locali 150 55 216 493
rect locali 150 213 350 261
rect locali 272 -17 314 136
rect locali 286 302 328 527
rect locali 397 70 486 493

# PORTS
# Rail labels first, to keep the label order of the .mag
rail_labels $width 2 5
pin A 1 input 46 238
supplies 2 {VGND VNB VPWR VPB}
pin X 6 output 414 238
finish $width
