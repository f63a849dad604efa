magic
tech sky130A
magscale 1 2
timestamp 1797728321
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 21 247 193
rect 29 -17 63 21
<< scnmos >>
rect 84 47 114 167
rect 162 47 192 167
<< scpmoshvt >>
rect 84 309 114 497
rect 162 309 192 497
<< ndiff >>
rect 27 157 84 167
rect 27 123 39 157
rect 73 123 84 157
rect 27 89 84 123
rect 27 55 39 89
rect 73 55 84 89
rect 27 47 84 55
rect 114 47 162 167
rect 192 157 249 167
rect 192 123 203 157
rect 237 123 249 157
rect 192 89 249 123
rect 192 55 203 89
rect 237 55 249 89
rect 192 47 249 55
<< pdiff >>
rect 27 487 84 497
rect 27 453 39 487
rect 73 453 84 487
rect 27 419 84 453
rect 27 385 39 419
rect 73 385 84 419
rect 27 351 84 385
rect 27 317 39 351
rect 73 317 84 351
rect 27 309 84 317
rect 114 309 162 497
rect 192 487 249 497
rect 192 453 203 487
rect 237 453 249 487
rect 192 419 249 453
rect 192 385 203 419
rect 237 385 249 419
rect 192 351 249 385
rect 192 317 203 351
rect 237 317 249 351
rect 192 309 249 317
<< ndiffc >>
rect 39 123 73 157
rect 39 55 73 89
rect 203 123 237 157
rect 203 55 237 89
<< pdiffc >>
rect 39 453 73 487
rect 39 385 73 419
rect 39 317 73 351
rect 203 453 237 487
rect 203 385 237 419
rect 203 317 237 351
<< poly >>
rect 84 497 114 523
rect 162 497 192 523
rect 84 265 114 309
rect 162 265 192 309
rect 21 249 114 265
rect 21 215 36 249
rect 70 215 114 249
rect 21 199 114 215
rect 156 249 255 265
rect 156 215 205 249
rect 239 215 255 249
rect 156 199 255 215
rect 84 167 114 199
rect 162 167 192 199
rect 84 21 114 47
rect 162 21 192 47
<< polycont >>
rect 36 215 70 249
rect 205 215 239 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 23 487 79 527
rect 23 453 39 487
rect 73 453 79 487
rect 23 419 79 453
rect 23 385 39 419
rect 73 385 79 419
rect 23 351 79 385
rect 23 317 39 351
rect 73 317 79 351
rect 187 487 253 493
rect 187 453 203 487
rect 237 453 253 487
rect 187 419 253 453
rect 187 385 203 419
rect 237 385 253 419
rect 187 351 253 385
rect 187 335 203 351
rect 23 301 79 317
rect 121 317 203 335
rect 237 317 253 351
rect 121 301 253 317
rect 20 249 86 265
rect 20 215 36 249
rect 70 215 86 249
rect 20 211 86 215
rect 121 173 155 301
rect 189 249 255 265
rect 189 215 205 249
rect 239 215 255 249
rect 189 211 255 215
rect 23 157 79 173
rect 23 123 39 157
rect 73 123 79 157
rect 121 157 253 173
rect 121 139 203 157
rect 23 89 79 123
rect 23 55 39 89
rect 73 55 79 89
rect 23 17 79 55
rect 187 123 203 139
rect 237 123 253 157
rect 187 89 253 123
rect 187 55 203 89
rect 237 55 253 89
rect 187 51 253 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 121 221 155 255 0 FreeSans 340 0 0 0 Y
port 7 nsew signal output
rlabel metal1 s 0 -48 276 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 276 592 1 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
