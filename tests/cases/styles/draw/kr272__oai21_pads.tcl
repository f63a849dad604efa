source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__oai21_pads
set width 460

# WELLS AND RAILS
rails $width
rect pwell 29 21 431 193

# DIFFUSION
rect ndiff 40 47 390 131
rect pdiff 40 337 390 477

# GATES
# Gate order B1, A2, A1; the A1 endcap bends over its VPWR contacts
foreach x {97 207 303} {
    rect poly $x 21 [expr {$x + 30}] 503
    rect scnmos $x 47 [expr {$x + 30}] 131
    rect scpmoshvt $x 337 [expr {$x + 30}] 477
}
rect poly 303 503 333 522
rect poly 303 492 367 522

# PADS
# One pad per input between the rows, each at its own height
rect poly 97 240 165 306
rect poly 207 209 261 275
rect poly 303 191 365 257

# LOCAL INTERCONNECT
rect locali 52 65 86 379
rect locali 52 345 200 379
rect locali 29 221 52 255
rect locali 52 417 86 527
rect locali 150 65 184 173
rect locali 150 139 378 173
rect locali 344 65 378 173
rect locali 253 17 287 105
rect locali 344 329 378 527
rect locali 121 221 155 306
rect locali 213 209 251 275
rect locali 305 207 371 255

# CONTACTS
foreach x {52 150 344} { cut ndiffc $x 81 }
cut ndiffc 253 55
cut pdiffc 52 433
cut pdiffc 150 345
foreach y {345 413} { cut pdiffc 344 $y }
cut polycont 121 256
cut polycont 217 225
cut polycont 321 207

# PORTS
pin A1 1 input 322 238
pin A2 2 input 230 238
pin B1 3 input 138 238
supplies 4
pin Y 8 output 46 238
rail_labels $width 4 7
finish $width
