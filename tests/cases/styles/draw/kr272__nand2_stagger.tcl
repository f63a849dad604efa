source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__nand2_stagger
set width 460

# WELLS AND RAILS
rails $width
rect pwell 29 21 431 199

# DIFFUSION
rect ndiff 44 47 416 167
rect pdiff 44 297 416 497

# GATES AND PADS
foreach x {120 315} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scnmos $x 47 [expr {$x + 30}] 167
    rect scpmoshvt $x 297 [expr {$x + 30}] 497
}
rect poly 150 201 245 259
rect poly 345 201 438 259

# LOCAL INTERCONNECT
rect locali 50 51 116 175
rect locali 62 175 104 409
rect locali 62 375 309 409
rect locali 148 306 309 493
rect locali 309 357 440 409
rect locali 46 443 112 527
rect locali 344 443 410 527
rect locali 344 -17 410 171
rect locali 180 197 250 263
rect locali 368 205 434 263

# CONTACTS
# The right column of the Y drain sits 0.265 um below the left one
foreach y {375 443} {cut pdiffc 160 $y}
foreach y {322 390} {cut pdiffc 271 $y}
cut pdiffc 62 449
cut pdiffc 360 449
foreach y {57 125} {
    cut ndiffc 66 $y
    cut ndiffc 360 $y
}
cut polycont 190 213
cut polycont 384 213

# PORTS
rail_labels $width 3 6
pin A 1 input 230 238
pin B 2 input 414 238
supplies 3
pin Y 7 output 414 374
finish $width
