magic
tech sky130A
magscale 1 2
timestamp 1797740596
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 29 21 431 199
rect 29 -17 63 21
<< scnmos >>
rect 120 47 150 167
rect 315 47 345 167
<< scpmoshvt >>
rect 120 297 150 497
rect 315 297 345 497
<< ndiff >>
rect 44 159 120 167
rect 44 125 66 159
rect 100 125 120 159
rect 44 91 120 125
rect 44 57 66 91
rect 100 57 120 91
rect 44 47 120 57
rect 150 47 315 167
rect 345 159 416 167
rect 345 125 360 159
rect 394 125 416 159
rect 345 91 416 125
rect 345 57 360 91
rect 394 57 416 91
rect 345 47 416 57
<< pdiff >>
rect 44 483 120 497
rect 44 449 62 483
rect 96 449 120 483
rect 44 297 120 449
rect 150 477 315 497
rect 150 443 160 477
rect 194 443 315 477
rect 150 424 315 443
rect 150 409 271 424
rect 150 375 160 409
rect 194 390 271 409
rect 305 390 315 424
rect 194 375 315 390
rect 150 356 315 375
rect 150 322 271 356
rect 305 322 315 356
rect 150 297 315 322
rect 345 483 416 497
rect 345 449 360 483
rect 394 449 416 483
rect 345 297 416 449
<< ndiffc >>
rect 66 125 100 159
rect 66 57 100 91
rect 360 125 394 159
rect 360 57 394 91
<< pdiffc >>
rect 62 449 96 483
rect 160 443 194 477
rect 160 375 194 409
rect 271 390 305 424
rect 271 322 305 356
rect 360 449 394 483
<< poly >>
rect 120 497 150 523
rect 315 497 345 523
rect 120 259 150 297
rect 315 259 345 297
rect 120 247 245 259
rect 120 213 190 247
rect 224 213 245 247
rect 120 201 245 213
rect 315 247 438 259
rect 315 213 384 247
rect 418 213 438 247
rect 315 201 438 213
rect 120 167 150 201
rect 315 167 345 201
rect 120 21 150 47
rect 315 21 345 47
<< polycont >>
rect 190 213 224 247
rect 384 213 418 247
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 46 483 112 527
rect 46 449 62 483
rect 96 449 112 483
rect 46 443 112 449
rect 148 477 309 493
rect 148 443 160 477
rect 194 443 309 477
rect 344 483 410 527
rect 344 449 360 483
rect 394 449 410 483
rect 344 443 410 449
rect 148 424 309 443
rect 148 409 271 424
rect 62 375 160 409
rect 194 390 271 409
rect 305 409 309 424
rect 305 390 440 409
rect 194 375 440 390
rect 62 175 104 375
rect 148 357 440 375
rect 148 356 309 357
rect 148 322 271 356
rect 305 322 309 356
rect 148 306 309 322
rect 180 247 250 263
rect 180 213 190 247
rect 224 213 250 247
rect 180 197 250 213
rect 368 247 434 263
rect 368 213 384 247
rect 418 213 434 247
rect 368 205 434 213
rect 50 159 116 175
rect 50 125 66 159
rect 100 125 116 159
rect 50 91 116 125
rect 50 57 66 91
rect 100 57 116 91
rect 50 51 116 57
rect 344 159 410 171
rect 344 125 360 159
rect 394 125 410 159
rect 344 91 410 125
rect 344 57 360 91
rect 394 57 410 91
rect 344 17 410 57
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
rlabel metal1 s 0 -48 460 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 460 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 397 221 431 255 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 397 357 431 391 0 FreeSans 340 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
<< end >>
