source [file join [file dirname [info script]] kr272_row.tcl]
open_cell kr272__inv_4
set width 552

# WELLS AND RAILS
rails $width
rect pwell 75 21 477 193

# DIFFUSION
rect ndiff 75 47 477 167
rect pdiff 75 309 477 497

# GATES AND PAD
# Four fingers on one diffusion per row, sources outside, joined by one poly bar between the rows.
# The pad's cut sits 0.37 um in from the edge, so its npc keeps npc.2 from a neighbour's npc band.
foreach x {132 218 304 390} {
    rect poly $x 21 [expr {$x + 30}] 523
    rect scnmos $x 47 [expr {$x + 30}] 167
    rect scpmoshvt $x 309 [expr {$x + 30}] 497
}
rect poly 64 205 420 271

# CONTACTS
foreach x {87 173 259 345 431} {
    foreach y {55 123} {cut ndiffc $x $y}
    foreach y {317 385 453} {cut pdiffc $x $y}
}
cut polycont 74 221

# LOCAL INTERCONNECT
foreach x {87 259 431} {
    rect locali $x 17 [expr {$x + 34}] 173
    rect locali $x 301 [expr {$x + 34}] 527
}
# Drain straps are flush with their end cuts, so they widen across them to keep clear of the rails
foreach x {173 345} {
    rect locali [expr {$x - 16}] 55 [expr {$x + 50}] 157
    rect locali [expr {$x - 16}] 317 [expr {$x + 50}] 487
    rect locali $x 157 [expr {$x + 34}] 317
}
rect locali 173 213 379 263
rect locali 29 213 124 263

# PORTS
pin A 1 input 46 238
supplies 2
pin Y 6 output 230 238
rail_labels $width 2 5
finish $width
