source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__latch_stack
set width 1012

# WELLS AND RAILS
rails $width
rect pwell 28 21 984 193

# DIFFUSION
# Clock buffer, both rows: CLK_N | CLK | rail | CLK_N | CLK_B
# Latch, top:    VPWR | D | . | CLK_N | MN | CLK_B | . | Q | VPWR | MN | Q
# Latch, bottom: VGND | D | . | CLK_B | MN | CLK_N | . | Q | VGND | MN | Q
rect ndiff 28 47 280 131
rect pdiff 28 387 280 497
rect ndiff 356 47 972 131
rect pdiff 356 387 972 497

# GATES
foreach x {84 194 412 776 886} {
    rect poly $x 21 [expr {$x + 30}] 523
}
rect poly 484 21 514 153
rect poly 484 261 514 523
rect poly 692 21 722 176
rect poly 692 221 722 523
foreach x {84 194 412 484 692 776 886} {
    rect scnmos $x 47 [expr {$x + 30}] 131
    rect scpmoshvt $x 387 [expr {$x + 30}] 497
}

# PADS
# Cuts at three heights, so that CLK_B can pass under the D pad and CLK_N over it
rect poly 84 153 152 219
rect poly 156 289 346 355
rect poly 388 221 442 287
rect poly 484 153 538 219
rect poly 484 261 538 355
rect poly 652 221 722 287
rect poly 776 289 844 355
rect poly 848 153 916 219

# CLK_N steps down from the input stage's pMOS gate, under MN, to the feedback stage's nMOS gate
rect poly 538 261 610 291
rect poly 580 146 610 291
rect poly 580 146 722 176

# LOCAL INTERCONNECT
# CLK_N strap, with a branch to the second clock inverter
rect locali 40 57 74 453
rect locali 40 305 200 339
rect locali 166 289 200 355
rect locali 108 153 156 219

# CLK_B strap, low to the input stage and up across CLK_N to the feedback stage
rect locali 234 57 268 453
rect locali 234 169 696 203
rect locali 662 169 696 287

# CLK_N leaves the bar beyond the CLK_B strap, high over the D pad
rect locali 302 289 336 355
rect locali 302 305 544 339
rect locali 382 237 448 271

# MN rises beside the feedback stage, over its clock gates
rect locali 600 57 634 123
rect locali 600 73 766 107
rect locali 600 387 634 453
rect locali 600 403 766 437
rect locali 732 73 766 437
rect locali 732 169 892 203
rect locali 858 153 892 219

# Q strap, with a branch back to the feedback stage
rect locali 926 57 960 453
rect locali 800 305 960 339
rect locali 800 289 834 355

# Rail contacts
foreach x {137 368 829} {
    rect locali $x 17 [expr {$x + 34}] 107
    rect locali $x 439 [expr {$x + 34}] 527
}

# CONTACTS
foreach x {40 234 600 926} {
    cut ndiffc $x 73
    cut pdiffc $x 403
}
foreach x {137 368 829} {
    cut ndiffc $x 57
    cut pdiffc $x 455
}
cut polycont 108 169
cut polycont 166 305
cut polycont 302 305
cut polycont 398 237
cut polycont 494 169
cut polycont 494 305
cut polycont 662 237
cut polycont 800 305
cut polycont 858 169

# PORTS
pin CLK 1 input 138 170
pin D 2 input 414 254
supplies 3
pin Q 7 output 943 238
rail_labels $width 3 6
finish $width
