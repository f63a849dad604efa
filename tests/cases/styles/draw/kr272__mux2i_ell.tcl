source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__mux2i_ell
set width 828

# WELLS AND RAILS
rails $width
rect pwell 28 21 800 193

# DIFFUSION
# Top:    S_N | S | VPWR | A1 | p1 | S_N | Y | S  | p0 | A0 | VPWR
# Bottom: S_N | S | VGND | A1 | n1 | S   | Y | S_N | n0 | A0 | VGND
rect ndiff 28 47 796 177
rect pdiff 28 367 796 497

# GATES
foreach x {85 210 709} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scnmos $x 47 [expr {$x + 30}] 177
    rect scpmoshvt $x 367 [expr {$x + 30}] 497
}
rect poly 322 267 352 523
rect scpmoshvt 322 367 352 497
rect poly 420 21 450 265
rect scnmos 420 47 450 177
rect poly 601 21 631 265
rect scnmos 601 47 631 177

# S crosses under Y from the nMOS gate to the pMOS gate
rect poly 406 199 460 265
rect poly 450 219 559 249
rect poly 529 219 559 523
rect scpmoshvt 529 367 559 497

# PADS
rect poly 85 199 168 265
rect poly 210 267 264 333
rect poly 310 267 364 333
rect poly 601 199 655 265
rect poly 697 267 751 333

# LOCAL INTERCONNECT
# S_N runs in the pMOS row, under the VPWR contact and over the Y contact
rect locali 24 55 90 157
rect locali 40 157 74 375
rect locali 24 375 90 477
rect locali 74 357 354 391
rect locali 304 283 370 317
rect locali 320 283 354 477
rect locali 320 443 645 477
rect locali 611 199 645 477
rect locali 121 199 158 323
rect locali 121 215 450 249
rect locali 416 199 450 265
rect locali 204 283 270 323
rect locali 691 283 799 323
rect locali 468 55 534 157
rect locali 484 157 518 375
rect locali 468 375 534 409
rect locali 484 289 523 323
rect locali 126 17 160 105
rect locali 126 427 160 527
rect locali 734 17 800 157
rect locali 734 375 800 527

# CONTACTS
foreach x {40 484 750} {
    foreach y {55 123} { cut ndiffc $x $y }
}
cut ndiffc 126 55
foreach x {40 750} {
    foreach y {375 443} { cut pdiffc $x $y }
}
cut pdiffc 126 443
cut pdiffc 484 375
cut polycont 124 215
cut polycont 220 283
cut polycont 320 283
cut polycont 416 215
cut polycont 611 215
cut polycont 707 283

# PORTS
pin A0 1 input 782 306
pin A1 2 input 230 306
pin S 3 input 138 306
supplies 4
pin Y 8 output 506 306
rail_labels $width 4 7
finish $width
