source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__and2_cross
set width 552

# WELLS AND RAILS
rails $width
rect pwell 29 21 523 193

# DIFFUSION
# NAND2 on the left, the output inverter on the right
rect ndiff 40 47 293 151
rect pdiff 40 297 293 497
rect ndiff 347 47 491 167
rect pdiff 347 297 491 497

# GATES AND PADS
foreach x {97 206 404} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scpmoshvt $x 297 [expr {$x + 30}] 497
}
rect scnmos 97 47 127 151
rect scnmos 206 47 236 151
rect scnmos 404 47 434 167
rect poly 21 197 127 263
rect poly 169 197 236 263
rect poly 349 197 434 263

# LOCAL INTERCONNECT
# The NAND output joins its two p-diffusions under the VPWR contact of the middle one
rect locali 52 17 86 105
rect locali 36 313 102 415
rect locali 102 369 231 403
rect locali 145 437 179 527
rect locali 231 313 297 483
rect locali 247 65 281 313
rect locali 247 213 409 247
rect locali 359 17 393 173
rect locali 359 297 393 527
rect locali 429 55 495 157
rect locali 429 313 495 483
rect locali 445 157 479 313
rect locali 445 221 523 255
rect locali 29 197 65 263
rect locali 179 197 213 263
rect locali 121 221 213 255

# CONTACTS
cut ndiffc 52 55
cut ndiffc 247 81
foreach x {359 445} {
    foreach y {55 123} { cut ndiffc $x $y }
}
foreach y {313 381} { cut pdiffc 52 $y }
cut pdiffc 145 453
foreach x {247 359 445} {
    foreach y {313 381 449} { cut pdiffc $x $y }
}
cut polycont 31 213
cut polycont 179 213
cut polycont 359 213

# PORTS
pin A 1 input 46 238
pin B 2 input 138 238
supplies 3
pin X 7 output 506 238
rail_labels $width 3 6
finish $width
