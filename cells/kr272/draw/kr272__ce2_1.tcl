source [file join [file dirname [info script]] kr272_row.tcl]
open_cell kr272__ce2_1
set width 276

# WELLS AND RAILS
rails $width
rect pwell 29 21 247 193

# DIFFUSION
# Both stacks: supply | A | middle node | B | Y
rect ndiff 27 47 249 167
rect pdiff 27 309 249 497

# GATES
foreach x {84 162} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scnmos $x 47 [expr {$x + 30}] 167
    rect scpmoshvt $x 309 [expr {$x + 30}] 497
}

# PADS
rect poly 21 199 114 265
rect poly 156 199 255 265

# CONTACTS
foreach x {39 203} {
    foreach y {55 123} {cut ndiffc $x $y}
    foreach y {317 385 453} {cut pdiffc $x $y}
}
cut polycont 36 215
cut polycont 205 215

# LOCAL INTERCONNECT
rect locali 23 -17 79 173
rect locali 23 301 79 527
rect locali 20 211 86 265
rect locali 189 211 255 265
# Y joins both stacks through a column between the pads
rect locali 187 51 253 173
rect locali 121 139 253 173
rect locali 121 139 155 335
rect locali 121 301 253 335
rect locali 187 301 253 493

# PORTS
pin A 1 input 46 238
pin B 2 input 230 238
supplies 3
pin Y 7 output 138 238
rail_labels $width 3 6

# NPC
# Full width, as in the kit's cells. The pad cuts' own npc would end within 0.14 um of either edge and
# break npc.2 against a neighbour.
property MASKHINTS_NPC 0 195 $width 269
finish $width
