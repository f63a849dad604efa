source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__mux2_low
set width 1012

# WELLS AND RAILS
rails $width
rect pwell 28 21 984 193

# DIFFUSION
# Top:    S_N | S | VPWR | A0 | . | S   | M | S_N | . | A1 | VPWR || X | M | VPWR
# Bottom: S_N | S | VGND | A0 | . | S_N | M | S   | . | A1 | VGND || X | M | VGND
rect ndiff 28 47 666 131
rect pdiff 28 387 666 497
rect ndiff 776 47 918 177
rect pdiff 776 297 918 497

# GATES
foreach x {84 218 580} {
    rect poly $x 21 [expr {$x + 30}] 523
}
rect poly 290 21 320 153
rect poly 290 289 320 523
rect poly 496 21 526 153
rect poly 496 261 526 523
rect poly 832 21 862 523
foreach x {84 218 290 496 580} {
    rect scnmos $x 47 [expr {$x + 30}] 131
    rect scpmoshvt $x 387 [expr {$x + 30}] 497
}
rect scnmos 832 47 862 177
rect scpmoshvt 832 297 862 497

# PADS
rect poly 84 289 152 355
rect poly 194 221 248 287
rect poly 290 153 344 219
rect poly 290 289 344 355
rect poly 458 153 526 219
rect poly 580 289 648 355

# S_N rises under M from the A0 branch's nMOS gate to the A1 branch's pMOS gate
rect poly 344 153 416 183
rect poly 386 153 416 291
rect poly 386 261 526 291

# The X strap fills the output drain, so M's gate bends back over it into the gap
# and is cut there beside the n-diffusion
rect poly 694 107 748 222
rect poly 694 192 862 222

# LOCAL INTERCONNECT
# S_N strap, low to the A0 branch
rect locali 40 57 74 453
rect locali 40 169 334 203
rect locali 300 153 334 219

# S from its pad, high over A0 and down across S_N to the A1 branch
rect locali 108 289 142 355
rect locali 108 305 402 339
rect locali 368 169 402 339
rect locali 368 169 502 203
rect locali 468 153 502 219

# Input pads
rect locali 188 237 254 271
rect locali 604 289 638 355

# M rises beside the A1 branch, over its select gates, and runs low to the output gate
rect locali 402 57 436 123
rect locali 402 73 570 107
rect locali 402 387 436 453
rect locali 402 403 570 437
rect locali 536 73 570 437
rect locali 536 169 738 203
rect locali 704 107 738 203

# X strap
rect locali 772 55 838 475

# Rail contacts
foreach x {149 620} {
    rect locali $x 17 [expr {$x + 34}] 107
    rect locali $x 439 [expr {$x + 34}] 527
}
rect locali 872 17 906 173
rect locali 872 289 906 527

# CONTACTS
foreach x {40 402} {
    cut ndiffc $x 73
    cut pdiffc $x 403
}
foreach x {149 620} {
    cut ndiffc $x 57
    cut pdiffc $x 455
}
foreach x {788 872} {
    foreach y {55 123} { cut ndiffc $x $y }
    foreach y {305 373 441} { cut pdiffc $x $y }
}
cut polycont 108 305
cut polycont 204 237
cut polycont 300 169
cut polycont 300 305
cut polycont 468 169
cut polycont 604 305
cut polycont 704 123

# PORTS
pin A0 1 input 230 254
pin A1 2 input 621 306
pin S 3 input 138 322
supplies 4
pin X 8 output 805 238
rail_labels $width 4 7
finish $width
