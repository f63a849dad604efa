source [file join [file dirname [info script]] .. .. .. .. cells kr272 draw kr272_row.tcl]
open_cell kr272__aoi21_bent
set width 460

# WELLS AND RAILS
rails $width
rect pwell 29 21 434 197

# DIFFUSION
rect ndiff 36 71 424 171
rect pdiff 36 329 400 497

# POLY
# B1 has a widened foot below the nMOS, A2 steps left between the rows
rect poly 98 21 128 523
rect poly 56 21 128 55
rect poly 30 197 128 263
rect poly 206 45 236 523
rect poly 206 197 260 263
rect poly 330 45 360 310
rect poly 302 280 360 310
rect poly 302 280 332 523
rect poly 330 197 421 263
foreach {x0 x1} {98 128 206 236 330 360} {rect scnmos $x0 71 $x1 171}
foreach {x0 x1} {98 128 206 236 302 332} {rect scpmoshvt $x0 329 $x1 497}

# CONTACTS
foreach x {48 140 376} {cut ndiffc $x 104}
foreach x {48 150 350} {
    foreach y {373 441} {cut pdiffc $x $y}
}
cut pdiffc 251 447
cut polycont 46 213
cut polycont 216 213
cut polycont 377 213

# LOCAL INTERCONNECT
rect locali 44 -17 86 154
rect locali 372 -17 414 154
rect locali 136 88 178 323
rect locali 22 289 178 323
rect locali 22 289 98 491
rect locali 146 357 188 491
rect locali 346 357 388 491
rect locali 146 357 388 391
rect locali 247 431 289 527
rect locali 22 205 96 255
rect locali 212 197 339 263
rect locali 373 197 431 263

# PORTS
# Rail labels first, to keep the label order of the .mag
rail_labels $width 4 7
pin A1 1 input 322 238
pin A2 2 input 414 238
pin B1 3 input 46 238
supplies 4 {VGND VNB VPWR VPB}
pin Y 8 output 46 442
finish $width
