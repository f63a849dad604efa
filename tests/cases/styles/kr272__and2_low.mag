magic
tech sky130A
magscale 1 2
timestamp 1797742574
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 28 21 708 193
rect 29 -17 63 21
<< scnmos >>
rect 84 47 114 131
rect 280 47 310 131
rect 364 47 394 131
rect 616 47 646 131
<< scpmoshvt >>
rect 84 329 114 497
rect 280 297 310 497
rect 364 297 394 497
rect 616 329 646 497
<< ndiff >>
rect 28 91 84 131
rect 28 57 40 91
rect 74 57 84 91
rect 28 47 84 57
rect 114 107 170 131
rect 114 73 124 107
rect 158 73 170 107
rect 114 47 170 73
rect 224 91 280 131
rect 224 57 236 91
rect 270 57 280 91
rect 224 47 280 57
rect 310 107 364 131
rect 310 73 320 107
rect 354 73 364 107
rect 310 47 364 73
rect 394 91 450 131
rect 394 57 404 91
rect 438 57 450 91
rect 560 107 616 131
rect 560 73 572 107
rect 606 73 616 107
rect 394 47 450 57
rect 560 47 616 73
rect 646 91 702 131
rect 646 57 656 91
rect 690 57 702 91
rect 646 47 702 57
<< pdiff >>
rect 28 443 84 497
rect 28 409 40 443
rect 74 409 84 443
rect 28 375 84 409
rect 28 341 40 375
rect 74 341 84 375
rect 28 329 84 341
rect 114 443 170 497
rect 114 409 124 443
rect 158 409 170 443
rect 114 375 170 409
rect 114 341 124 375
rect 158 341 170 375
rect 114 329 170 341
rect 224 475 280 497
rect 224 441 236 475
rect 270 441 280 475
rect 224 407 280 441
rect 224 373 236 407
rect 270 373 280 407
rect 224 339 280 373
rect 224 305 236 339
rect 270 305 280 339
rect 224 297 280 305
rect 310 297 364 497
rect 394 475 450 497
rect 394 441 404 475
rect 438 441 450 475
rect 394 407 450 441
rect 394 373 404 407
rect 438 373 450 407
rect 394 339 450 373
rect 394 305 404 339
rect 438 305 450 339
rect 560 443 616 497
rect 560 409 572 443
rect 606 409 616 443
rect 560 375 616 409
rect 560 341 572 375
rect 606 341 616 375
rect 560 329 616 341
rect 646 443 702 497
rect 646 409 656 443
rect 690 409 702 443
rect 646 375 702 409
rect 646 341 656 375
rect 690 341 702 375
rect 646 329 702 341
rect 394 297 450 305
<< ndiffc >>
rect 40 57 74 91
rect 124 73 158 107
rect 236 57 270 91
rect 320 73 354 107
rect 404 57 438 91
rect 572 73 606 107
rect 656 57 690 91
<< pdiffc >>
rect 40 409 74 443
rect 40 341 74 375
rect 124 409 158 443
rect 124 341 158 375
rect 236 441 270 475
rect 236 373 270 407
rect 236 305 270 339
rect 404 441 438 475
rect 404 373 438 407
rect 404 305 438 339
rect 572 409 606 443
rect 572 341 606 375
rect 656 409 690 443
rect 656 341 690 375
<< poly >>
rect 84 497 114 523
rect 280 497 310 523
rect 364 497 394 523
rect 616 497 646 523
rect 84 265 114 329
rect 280 265 310 297
rect 30 249 114 265
rect 30 215 40 249
rect 74 215 114 249
rect 30 199 114 215
rect 226 249 310 265
rect 226 215 236 249
rect 270 215 310 249
rect 226 199 310 215
rect 84 131 114 199
rect 280 131 310 199
rect 364 176 394 297
rect 616 265 646 329
rect 616 249 700 265
rect 616 215 656 249
rect 690 215 700 249
rect 616 199 700 215
rect 364 146 532 176
rect 364 131 394 146
rect 478 107 532 146
rect 616 131 646 199
rect 478 73 488 107
rect 522 73 532 107
rect 478 57 532 73
rect 84 21 114 47
rect 280 21 310 47
rect 364 21 394 47
rect 616 21 646 47
<< polycont >>
rect 40 215 74 249
rect 236 215 270 249
rect 656 215 690 249
rect 488 73 522 107
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 40 443 74 527
rect 236 475 270 527
rect 40 375 74 409
rect 40 325 74 341
rect 124 443 158 459
rect 124 375 158 409
rect 40 249 74 265
rect 40 199 74 215
rect 124 249 158 341
rect 236 407 270 441
rect 236 339 270 373
rect 404 475 438 491
rect 404 407 438 441
rect 404 339 438 373
rect 236 289 270 305
rect 320 305 404 314
rect 320 280 438 305
rect 572 443 606 459
rect 572 375 606 409
rect 124 215 236 249
rect 270 215 286 249
rect 124 107 158 215
rect 320 107 354 280
rect 488 107 522 123
rect 572 107 606 341
rect 656 443 690 527
rect 656 375 690 409
rect 656 325 690 341
rect 656 249 690 265
rect 656 199 690 215
rect 40 91 74 107
rect 124 57 158 73
rect 236 91 270 107
rect 320 57 354 73
rect 404 91 438 107
rect 522 73 572 107
rect 488 57 522 73
rect 572 57 606 73
rect 656 91 690 107
rect 40 17 74 57
rect 236 17 270 57
rect 404 17 438 57
rect 656 17 690 57
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
flabel locali s 40 215 74 249 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 656 215 690 249 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 320 221 354 255 0 FreeSans 340 0 0 0 X
port 7 nsew signal output
rlabel metal1 s 0 -48 736 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 736 592 1 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
<< end >>
