source [file join [file dirname [info script]] kr272_row.tcl]
open_cell kr272__buf_2
set width 460

# WELLS AND RAILS
rails $width
rect pwell 29 21 431 193

# DIFFUSION
# Output fingers on the left, the input inverter on the right, sharing the source between them.
# The shared source narrows 0.075 um before the input gate, as poly.4 asks of its field poly.
rect ndiff 55 47 301 167
rect ndiff 301 47 403 131
rect pdiff 55 309 301 497
rect pdiff 301 369 403 497

# GATES AND PADS
foreach x {112 198} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scnmos $x 47 [expr {$x + 30}] 167
    rect scpmoshvt $x 309 [expr {$x + 30}] 497
}
rect poly 112 205 266 271
rect poly 316 21 346 523
rect scnmos 316 47 346 131
rect scpmoshvt 316 369 346 497
rect poly 316 205 396 271

# CONTACTS
foreach x {67 153} {
    foreach y {55 123} {cut ndiffc $x $y}
    foreach y {317 385 453} {cut pdiffc $x $y}
}
cut ndiffc 255 55
foreach y {385 453} {cut pdiffc 255 $y}
cut ndiffc 357 72
foreach y {385 453} {cut pdiffc 357 $y}
# The two pad cuts are 0.47 um apart and the A cut 0.37 um from the edge, so their npc keeps npc.2
cut polycont 222 221
cut polycont 352 221

# LOCAL INTERCONNECT
rect locali 67 17 101 173
rect locali 67 301 101 527
rect locali 255 17 289 105
rect locali 255 369 289 527
# X strap, widened across its end cuts and at the pin
rect locali 153 55 187 487
rect locali 137 55 203 89
rect locali 137 453 203 487
rect locali 121 213 187 263
# N runs from the input drains around the A pad to the output pad
rect locali 357 56 391 173
rect locali 222 139 391 173
rect locali 222 139 256 327
rect locali 222 293 391 327
rect locali 357 293 391 487
rect locali 341 453 407 487
rect locali 336 221 431 255

# PORTS
pin A 1 input 414 238
supplies 2
pin X 6 output 138 238
rail_labels $width 2 5
finish $width
