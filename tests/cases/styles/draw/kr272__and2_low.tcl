source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__and2_low
set width 736

# WELLS AND RAILS
rails $width
rect pwell 28 21 708 193

# DIFFUSION
# Top:    VPWR | A | A_N || VPWR | A_N | . | B_N | X    || B_N | B | VPWR
# Bottom: VGND | A | A_N || VGND | A_N | X | B_N | VGND || B_N | B | VGND
rect ndiff 28 47 170 131
rect pdiff 28 329 170 497
rect ndiff 224 47 450 131
rect pdiff 224 297 450 497
rect ndiff 560 47 702 131
rect pdiff 560 329 702 497

# GATES
foreach x {84 280 364 616} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scnmos $x 47 [expr {$x + 30}] 131
}
foreach x {84 616} {
    rect scpmoshvt $x 329 [expr {$x + 30}] 497
}
foreach x {280 364} {
    rect scpmoshvt $x 297 [expr {$x + 30}] 497
}

# PADS
rect poly 30 199 114 265
rect poly 226 199 310 265
rect poly 616 199 700 265

# B_N is cut in the gap beside its own inverter's drain, so its gate turns right over the VGND source
# and comes down low beside the n-diffusion
rect poly 364 146 532 176
rect poly 478 57 532 176

# LOCAL INTERCONNECT
# Rail straps
foreach x {40 404 656} {
    rect locali $x 17 [expr {$x + 34}] 107
}
rect locali 236 17 270 107
foreach x {40 656} {
    rect locali $x 325 [expr {$x + 34}] 527
}
rect locali 236 289 270 527

# Input pads
rect locali 40 199 74 265
rect locali 656 199 690 265

# A_N from its drain to the NOR gate
rect locali 124 57 158 459
rect locali 124 215 286 249

# B_N from its drain to the low cut
rect locali 572 57 606 459
rect locali 488 57 522 123
rect locali 488 73 606 107

# X rises from the NOR's middle and steps right over the series node to its pMOS drain
rect locali 320 57 354 314
rect locali 320 280 438 314
rect locali 404 289 438 491

# CONTACTS
foreach x {40 236 404 656} {
    cut ndiffc $x 57
}
foreach x {124 320 572} {
    cut ndiffc $x 73
}
foreach x {40 124 572 656} {
    foreach y {341 409} { cut pdiffc $x $y }
}
foreach x {236 404} {
    foreach y {305 373 441} { cut pdiffc $x $y }
}
cut polycont 40 215
cut polycont 236 215
cut polycont 488 73
cut polycont 656 215

# PORTS
pin A 1 input 57 232
pin B 2 input 673 232
supplies 3
pin X 7 output 337 238
rail_labels $width 3 6
finish $width
