source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__latch_reset
set width 1288

# WELLS AND RAILS
rails $width
rect pwell 28 21 1260 193

# DIFFUSION
# Clock buffer, both rows: CLK_N | GATE | rail | CLK_N | CLK_B
# Latch, top:    VPWR | D | . | CLK_N | MEM | CLK_B | . | Q | VPWR | RESET_B | MEM || VPWR | MEM | Q
# Latch, bottom: VGND | RESET_B | FOOT | D | . | CLK_B | MEM | CLK_N | . | Q | FOOT || VGND | MEM | Q
rect ndiff 28 47 280 131
rect pdiff 28 387 280 497
rect ndiff 351 47 571 137
rect ndiff 571 47 886 119
rect ndiff 1092 47 1234 131
rect pdiff 423 413 1038 497
rect pdiff 1092 413 1234 497

# GATES
foreach x {84 194 491 800 1148} {
    rect poly $x 21 [expr {$x + 30}] 523
}
rect poly 407 21 437 163
rect poly 604 21 634 141
rect poly 604 249 634 523
rect poly 690 21 720 279
rect poly 690 321 720 523
rect poly 952 157 982 523
foreach x {84 194} {
    rect scnmos $x 47 [expr {$x + 30}] 131
    rect scpmoshvt $x 387 [expr {$x + 30}] 497
}
foreach x {407 491} {
    rect scnmos $x 47 [expr {$x + 30}] 137
}
rect scnmos 1148 47 1178 131
foreach x {604 690 800} {
    rect scnmos $x 47 [expr {$x + 30}] 119
}
foreach x {491 604 690 800 952 1148} {
    rect scpmoshvt $x 413 [expr {$x + 30}] 497
}

# PADS
rect poly 84 153 152 219
rect poly 156 289 362 355
rect poly 302 305 368 359
rect poly 369 163 437 229
rect poly 479 159 533 225
rect poly 594 141 648 207
rect poly 568 316 634 382
rect poly 676 321 742 375
rect poly 800 225 872 291
rect poly 940 157 994 223
rect poly 1096 309 1178 375

# CLK_N steps over the CLK_B pad from the input stage's pMOS gate to the feedback stage's nMOS gate
rect poly 604 249 720 279

# LOCAL INTERCONNECT
# CLK_N strap, with a branch to the second clock inverter
rect locali 40 57 74 453
rect locali 40 305 200 339
rect locali 166 289 200 355
rect locali 108 153 156 219

# CLK_N picked up beyond the CLK_B strap, high over RESET_B and D to the input stage's pMOS gate
rect locali 302 315 368 349
rect locali 302 315 612 349
rect locali 578 316 612 382

# CLK_B strap, over D to the input stage's nMOS gate and up to the feedback stage's pMOS gate
rect locali 234 57 268 453
rect locali 234 247 680 281
rect locali 588 157 680 191
rect locali 646 157 680 365
rect locali 646 315 726 365
rect locali 692 315 726 381

# Input pads, RESET_B with its met1 landing
rect locali 343 179 429 213
rect locali 473 175 539 209
rect locali 489 153 523 209

# MEM rises beside the feedback stage, over its clock gates, and runs high to the reset pMOS drain and the output gate
rect locali 628 65 794 99
rect locali 644 417 678 483
rect locali 644 433 794 467
rect locali 760 65 794 467
rect locali 760 325 1140 359
rect locali 992 325 1026 483
rect locali 1106 309 1140 375

# Q from the output strap back to the feedback stage
rect locali 1188 57 1222 483
rect locali 828 241 1222 275
rect locali 828 225 862 291
rect locali 1188 221 1264 275

# FOOT beside D and at the end of the feedback stack, and RESET_B at its pMOS
rect locali 447 53 481 119
rect locali 840 53 874 119
rect locali 934 173 1034 207
rect locali 949 153 983 207

# Rail contacts
foreach x {137 363 1104} {
    rect locali $x 17 [expr {$x + 34}] 107
}
foreach x {137 435 874 1104} {
    rect locali $x 439 [expr {$x + 34}] 527
}

# CONTACTS
foreach x {40 234} {
    cut ndiffc $x 73
    cut pdiffc $x 403
}
foreach x {137 363 1104} {
    cut ndiffc $x 57
}
foreach x {137 435 874 1104} {
    cut pdiffc $x 455
}
cut ndiffc 447 69
cut ndiffc 644 65
cut ndiffc 840 69
cut pdiffc 644 433
cut pdiffc 992 433
cut ndiffc 1188 73
cut pdiffc 1188 433
cut polycont 108 169
cut polycont 166 305
cut polycont 318 315
cut polycont 379 179
cut polycont 489 175
cut polycont 604 157
cut polycont 578 332
cut polycont 692 331
cut polycont 828 241
cut polycont 950 173
cut polycont 1106 325

# MET1 JUMPERS
# li1 cannot cross MEM, so FOOT crosses it in met1 along the nMOS row and RESET_B between the rows
cut viali 447 85
cut viali 840 85
rect metal1 435 79 886 125
cut viali 343 179
cut viali 1000 173
rect metal1 331 167 1046 219

# PORTS
pin D 1 input 506 170
pin GATE 2 input 138 170
pin RESET_B 3 input 966 170
supplies 4
pin Q 8 output 1242 238
rail_labels $width 4 7
finish $width
