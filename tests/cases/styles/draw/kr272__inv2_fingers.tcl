source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__inv2_fingers
set width 368

# WELLS AND RAILS
rails $width
rect pwell 29 21 339 193

# DIFFUSION
rect ndiff 69 47 299 167
rect pdiff 69 297 299 497

# GATES AND PAD
foreach x {126 212} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scnmos $x 47 [expr {$x + 30}] 167
    rect scpmoshvt $x 297 [expr {$x + 30}] 497
}
rect poly 35 197 242 263

# LOCAL INTERCONNECT
foreach x {81 253} {
    rect locali $x 17 [expr {$x + 34}] 173
    rect locali $x 296 [expr {$x + 34}] 527
}
rect locali 151 55 217 482
rect locali 217 221 247 255
rect locali 29 213 95 255

# CONTACTS
foreach x {81 167 253} {
    foreach y {55 123} { cut ndiffc $x $y }
    foreach y {312 380 448} { cut pdiffc $x $y }
}
cut polycont 45 213

# PORTS
pin A 1 input 46 238
supplies 2
pin Y 6 output 230 238
rail_labels $width 2 5
finish $width
