magic
tech sky130A
magscale 1 2
timestamp 1797727817
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 29 21 431 193
rect 29 -17 63 21
<< scnmos >>
rect 112 47 142 167
rect 198 47 228 167
rect 316 47 346 131
<< scpmoshvt >>
rect 112 309 142 497
rect 198 309 228 497
rect 316 369 346 497
<< ndiff >>
rect 55 157 112 167
rect 55 123 67 157
rect 101 123 112 157
rect 55 89 112 123
rect 55 55 67 89
rect 101 55 112 89
rect 55 47 112 55
rect 142 157 198 167
rect 142 123 153 157
rect 187 123 198 157
rect 142 89 198 123
rect 142 55 153 89
rect 187 55 198 89
rect 142 47 198 55
rect 228 131 301 167
rect 228 89 316 131
rect 228 55 255 89
rect 289 55 316 89
rect 228 47 316 55
rect 346 106 403 131
rect 346 72 357 106
rect 391 72 403 106
rect 346 47 403 72
<< pdiff >>
rect 55 487 112 497
rect 55 453 67 487
rect 101 453 112 487
rect 55 419 112 453
rect 55 385 67 419
rect 101 385 112 419
rect 55 351 112 385
rect 55 317 67 351
rect 101 317 112 351
rect 55 309 112 317
rect 142 487 198 497
rect 142 453 153 487
rect 187 453 198 487
rect 142 419 198 453
rect 142 385 153 419
rect 187 385 198 419
rect 142 351 198 385
rect 142 317 153 351
rect 187 317 198 351
rect 142 309 198 317
rect 228 487 316 497
rect 228 453 255 487
rect 289 453 316 487
rect 228 419 316 453
rect 228 385 255 419
rect 289 385 316 419
rect 228 369 316 385
rect 346 487 403 497
rect 346 453 357 487
rect 391 453 403 487
rect 346 419 403 453
rect 346 385 357 419
rect 391 385 403 419
rect 346 369 403 385
rect 228 309 301 369
<< ndiffc >>
rect 67 123 101 157
rect 67 55 101 89
rect 153 123 187 157
rect 153 55 187 89
rect 255 55 289 89
rect 357 72 391 106
<< pdiffc >>
rect 67 453 101 487
rect 67 385 101 419
rect 67 317 101 351
rect 153 453 187 487
rect 153 385 187 419
rect 153 317 187 351
rect 255 453 289 487
rect 255 385 289 419
rect 357 453 391 487
rect 357 385 391 419
<< poly >>
rect 112 497 142 523
rect 198 497 228 523
rect 316 497 346 523
rect 112 271 142 309
rect 198 271 228 309
rect 316 271 346 369
rect 112 255 266 271
rect 112 221 222 255
rect 256 221 266 255
rect 112 205 266 221
rect 316 255 396 271
rect 316 221 352 255
rect 386 221 396 255
rect 316 205 396 221
rect 112 167 142 205
rect 198 167 228 205
rect 316 131 346 205
rect 112 21 142 47
rect 198 21 228 47
rect 316 21 346 47
<< polycont >>
rect 222 221 256 255
rect 352 221 386 255
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 67 487 101 527
rect 255 487 289 527
rect 137 453 153 487
rect 187 453 203 487
rect 341 453 357 487
rect 391 453 407 487
rect 67 419 101 453
rect 67 351 101 385
rect 67 301 101 317
rect 153 419 187 453
rect 153 351 187 385
rect 255 419 289 453
rect 255 369 289 385
rect 357 419 391 453
rect 357 327 391 385
rect 153 263 187 317
rect 121 213 187 263
rect 67 157 101 173
rect 67 89 101 123
rect 153 157 187 213
rect 222 293 391 327
rect 222 255 256 293
rect 336 221 352 255
rect 386 221 431 255
rect 222 173 256 221
rect 222 139 391 173
rect 153 89 187 123
rect 357 106 391 139
rect 255 89 289 105
rect 137 55 153 89
rect 187 55 203 89
rect 357 56 391 72
rect 67 17 101 55
rect 255 17 289 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali s 397 221 431 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 121 221 155 255 0 FreeSans 340 0 0 0 X
port 6 nsew signal output
rlabel metal1 s 0 -48 460 48 1 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 s 0 496 460 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
<< end >>
