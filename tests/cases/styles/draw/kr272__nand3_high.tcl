source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__nand3_high
set width 460

# WELLS AND RAILS
rails $width
rect pwell 29 21 431 193

# DIFFUSION
# Top:    VPWR | A | Y  | B | VPWR | C | Y
# Bottom: VGND | A | n1 | B | n2   | C | Y
rect ndiff 37 47 347 157
rect pdiff 37 377 347 497

# GATES
foreach x {93 177 261} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scnmos $x 47 [expr {$x + 30}] 157
    rect scpmoshvt $x 377 [expr {$x + 30}] 497
}

# PADS
# The Y strap takes the middle of the cell, so C turns under it and is cut high, beside the p-diffusion
rect poly 49 205 123 271
rect poly 165 205 219 271
rect poly 261 307 414 337
rect poly 384 307 414 409
rect poly 384 409 438 475

# LOCAL INTERCONNECT
rect locali 49 17 83 105
foreach x {49 217} { rect locali $x 369 [expr {$x + 34}] 527 }
rect locali 133 289 167 435
rect locali 133 289 335 323
rect locali 301 99 335 435
rect locali 25 221 115 255
rect locali 159 221 247 255
rect locali 394 409 431 475

# CONTACTS
cut ndiffc 49 55
cut ndiffc 301 115
foreach x {49 217} {
    foreach y {385 455} { cut pdiffc $x $y }
}
cut pdiffc 133 385
cut pdiffc 301 385
cut polycont 65 221
cut polycont 175 221
cut polycont 394 425

# PORTS
pin A 1 input 46 238
pin B 2 input 230 238
pin C 3 input 414 442
supplies 4
pin Y 8 output 230 306
rail_labels $width 4 7
finish $width
