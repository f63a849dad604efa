magic
tech sky130A
magscale 1 2
timestamp 1797741723
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 28 21 984 193
rect 29 -17 63 21
<< scnmos >>
rect 84 47 114 131
rect 218 47 248 131
rect 290 47 320 131
rect 496 47 526 131
rect 580 47 610 131
rect 832 47 862 177
<< scpmoshvt >>
rect 84 387 114 497
rect 218 387 248 497
rect 290 387 320 497
rect 496 387 526 497
rect 580 387 610 497
rect 832 297 862 497
<< ndiff >>
rect 28 107 84 131
rect 28 73 40 107
rect 74 73 84 107
rect 28 47 84 73
rect 114 91 218 131
rect 114 57 149 91
rect 183 57 218 91
rect 114 47 218 57
rect 248 47 290 131
rect 320 107 496 131
rect 320 73 402 107
rect 436 73 496 107
rect 320 47 496 73
rect 526 47 580 131
rect 610 91 666 131
rect 776 157 832 177
rect 776 123 788 157
rect 822 123 832 157
rect 610 57 620 91
rect 654 57 666 91
rect 610 47 666 57
rect 776 89 832 123
rect 776 55 788 89
rect 822 55 832 89
rect 776 47 832 55
rect 862 157 918 177
rect 862 123 872 157
rect 906 123 918 157
rect 862 89 918 123
rect 862 55 872 89
rect 906 55 918 89
rect 862 47 918 55
<< pdiff >>
rect 28 437 84 497
rect 28 403 40 437
rect 74 403 84 437
rect 28 387 84 403
rect 114 489 218 497
rect 114 455 149 489
rect 183 455 218 489
rect 114 387 218 455
rect 248 387 290 497
rect 320 437 496 497
rect 320 403 402 437
rect 436 403 496 437
rect 320 387 496 403
rect 526 387 580 497
rect 610 489 666 497
rect 610 455 620 489
rect 654 455 666 489
rect 610 387 666 455
rect 776 475 832 497
rect 776 441 788 475
rect 822 441 832 475
rect 776 407 832 441
rect 776 373 788 407
rect 822 373 832 407
rect 776 339 832 373
rect 776 305 788 339
rect 822 305 832 339
rect 776 297 832 305
rect 862 475 918 497
rect 862 441 872 475
rect 906 441 918 475
rect 862 407 918 441
rect 862 373 872 407
rect 906 373 918 407
rect 862 339 918 373
rect 862 305 872 339
rect 906 305 918 339
rect 862 297 918 305
<< ndiffc >>
rect 40 73 74 107
rect 149 57 183 91
rect 402 73 436 107
rect 788 123 822 157
rect 620 57 654 91
rect 788 55 822 89
rect 872 123 906 157
rect 872 55 906 89
<< pdiffc >>
rect 40 403 74 437
rect 149 455 183 489
rect 402 403 436 437
rect 620 455 654 489
rect 788 441 822 475
rect 788 373 822 407
rect 788 305 822 339
rect 872 441 906 475
rect 872 373 906 407
rect 872 305 906 339
<< poly >>
rect 84 497 114 523
rect 218 497 248 523
rect 290 497 320 523
rect 496 497 526 523
rect 580 497 610 523
rect 832 497 862 523
rect 84 355 114 387
rect 84 339 152 355
rect 84 305 108 339
rect 142 305 152 339
rect 84 289 152 305
rect 84 131 114 289
rect 218 287 248 387
rect 290 355 320 387
rect 290 339 344 355
rect 290 305 300 339
rect 334 305 344 339
rect 290 289 344 305
rect 496 291 526 387
rect 194 271 248 287
rect 194 237 204 271
rect 238 237 248 271
rect 194 221 248 237
rect 218 131 248 221
rect 386 261 526 291
rect 580 355 610 387
rect 580 339 648 355
rect 580 305 604 339
rect 638 305 648 339
rect 580 289 648 305
rect 290 203 344 219
rect 290 169 300 203
rect 334 183 344 203
rect 386 183 416 261
rect 334 169 416 183
rect 290 153 416 169
rect 458 203 526 219
rect 458 169 468 203
rect 502 169 526 203
rect 458 153 526 169
rect 290 131 320 153
rect 496 131 526 153
rect 580 131 610 289
rect 832 222 862 297
rect 694 192 862 222
rect 694 157 748 192
rect 832 177 862 192
rect 694 123 704 157
rect 738 123 748 157
rect 694 107 748 123
rect 84 21 114 47
rect 218 21 248 47
rect 290 21 320 47
rect 496 21 526 47
rect 580 21 610 47
rect 832 21 862 47
<< polycont >>
rect 108 305 142 339
rect 300 305 334 339
rect 204 237 238 271
rect 604 305 638 339
rect 300 169 334 203
rect 468 169 502 203
rect 704 123 738 157
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1012 561
rect 149 489 183 527
rect 40 437 74 453
rect 149 439 183 455
rect 620 489 654 527
rect 872 475 906 527
rect 40 203 74 403
rect 402 437 436 453
rect 620 439 654 455
rect 772 441 788 475
rect 822 441 838 475
rect 436 403 570 437
rect 402 387 436 403
rect 108 339 142 355
rect 142 305 300 339
rect 334 305 402 339
rect 108 289 142 305
rect 188 237 204 271
rect 238 237 254 271
rect 300 203 334 219
rect 40 169 300 203
rect 368 203 402 305
rect 468 203 502 219
rect 368 169 468 203
rect 40 107 74 169
rect 300 153 334 169
rect 468 153 502 169
rect 536 203 570 403
rect 772 407 838 441
rect 772 373 788 407
rect 822 373 838 407
rect 604 339 638 355
rect 604 289 638 305
rect 772 339 838 373
rect 772 305 788 339
rect 822 305 838 339
rect 536 169 738 203
rect 402 107 436 123
rect 536 107 570 169
rect 704 157 738 169
rect 704 107 738 123
rect 772 157 838 305
rect 872 407 906 441
rect 872 339 906 373
rect 872 289 906 305
rect 772 123 788 157
rect 822 123 838 157
rect 40 57 74 73
rect 149 91 183 107
rect 436 73 570 107
rect 620 91 654 107
rect 402 57 436 73
rect 149 17 183 57
rect 620 17 654 57
rect 772 89 838 123
rect 772 55 788 89
rect 822 55 838 89
rect 872 157 906 173
rect 872 89 906 123
rect 872 17 906 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
<< metal1 >>
rect 0 561 1012 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1012 561
rect 0 496 1012 527
rect 0 17 1012 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel locali s 213 237 247 271 0 FreeSans 340 0 0 0 A0
port 1 nsew signal input
flabel locali s 604 289 638 323 0 FreeSans 340 0 0 0 A1
port 2 nsew signal input
flabel locali s 121 305 155 339 0 FreeSans 340 0 0 0 S
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 788 221 822 255 0 FreeSans 340 0 0 0 X
port 8 nsew signal output
rlabel metal1 s 0 -48 1012 48 1 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1012 592 1 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1012 544
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
<< end >>
