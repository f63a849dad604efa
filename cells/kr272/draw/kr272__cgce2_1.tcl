source [file join [file dirname [info script]] kr272_row.tcl]
open_cell kr272__cgce2_1
set width 552

# WELLS AND RAILS
rails $width
rect pwell 29 21 523 193

# DIFFUSION
# Bottom: VGND | A | n1 | B | n2 | CK  | Y
# Top:    VPWR | A | p1 | B | p2 | CKN | Y
# The CK gate sits one pad pitch right of CKN, so the long middle node is the nMOS one
rect ndiff 27 47 435 167
rect pdiff 27 309 339 497

# GATES
foreach x {84 168} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scnmos $x 47 [expr {$x + 30}] 167
    rect scpmoshvt $x 309 [expr {$x + 30}] 497
}
rect poly 252 199 282 523
rect scpmoshvt 252 309 282 497
rect poly 348 21 378 265
rect scnmos 348 47 378 167

# PADS
rect poly 21 199 114 265
rect poly 156 199 210 265
rect poly 252 199 306 265
rect poly 348 199 485 265

# CONTACTS
foreach y {55 123} {
    cut ndiffc 39 $y
    cut ndiffc 389 $y
}
foreach y {317 385 453} {
    cut pdiffc 39 $y
    cut pdiffc 293 $y
}
cut polycont 36 215
cut polycont 166 215
cut polycont 262 215
cut polycont 441 215

# LOCAL INTERCONNECT
rect locali 23 -17 79 173
rect locali 23 301 79 527
rect locali 20 211 86 265
rect locali 121 199 200 265
rect locali 262 199 339 265
rect locali 441 199 523 265
# Y rises over the CK pad from the nMOS contacts to the pMOS ones
rect locali 373 51 439 165
rect locali 373 165 407 335
rect locali 277 301 407 335
rect locali 277 301 343 493

# PORTS
pin A 1 input 46 238
pin B 2 input 138 238
pin CK 3 input 506 238
pin CKN 4 input 322 238
supplies 5
pin Y 9 output 322 442
rail_labels $width 5 8

# NPC
# Full width, as in the kit's cells. The A pad cut's own npc would end 0.08 um from the left edge and
# break npc.2 against a neighbour.
property MASKHINTS_NPC 0 195 $width 269
finish $width
