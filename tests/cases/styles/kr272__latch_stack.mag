magic
tech sky130A
magscale 1 2
timestamp 1797741384
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 28 21 984 193
rect 29 -17 63 21
<< scnmos >>
rect 84 47 114 131
rect 194 47 224 131
rect 412 47 442 131
rect 484 47 514 131
rect 692 47 722 131
rect 776 47 806 131
rect 886 47 916 131
<< scpmoshvt >>
rect 84 387 114 497
rect 194 387 224 497
rect 412 387 442 497
rect 484 387 514 497
rect 692 387 722 497
rect 776 387 806 497
rect 886 387 916 497
<< ndiff >>
rect 28 107 84 131
rect 28 73 40 107
rect 74 73 84 107
rect 28 47 84 73
rect 114 91 194 131
rect 114 57 137 91
rect 171 57 194 91
rect 114 47 194 57
rect 224 107 280 131
rect 224 73 234 107
rect 268 73 280 107
rect 224 47 280 73
rect 356 91 412 131
rect 356 57 368 91
rect 402 57 412 91
rect 356 47 412 57
rect 442 47 484 131
rect 514 107 692 131
rect 514 73 600 107
rect 634 73 692 107
rect 514 47 692 73
rect 722 47 776 131
rect 806 91 886 131
rect 806 57 829 91
rect 863 57 886 91
rect 806 47 886 57
rect 916 107 972 131
rect 916 73 926 107
rect 960 73 972 107
rect 916 47 972 73
<< pdiff >>
rect 28 437 84 497
rect 28 403 40 437
rect 74 403 84 437
rect 28 387 84 403
rect 114 489 194 497
rect 114 455 137 489
rect 171 455 194 489
rect 114 387 194 455
rect 224 437 280 497
rect 224 403 234 437
rect 268 403 280 437
rect 224 387 280 403
rect 356 489 412 497
rect 356 455 368 489
rect 402 455 412 489
rect 356 387 412 455
rect 442 387 484 497
rect 514 437 692 497
rect 514 403 600 437
rect 634 403 692 437
rect 514 387 692 403
rect 722 387 776 497
rect 806 489 886 497
rect 806 455 829 489
rect 863 455 886 489
rect 806 387 886 455
rect 916 437 972 497
rect 916 403 926 437
rect 960 403 972 437
rect 916 387 972 403
<< ndiffc >>
rect 40 73 74 107
rect 137 57 171 91
rect 234 73 268 107
rect 368 57 402 91
rect 600 73 634 107
rect 829 57 863 91
rect 926 73 960 107
<< pdiffc >>
rect 40 403 74 437
rect 137 455 171 489
rect 234 403 268 437
rect 368 455 402 489
rect 600 403 634 437
rect 829 455 863 489
rect 926 403 960 437
<< poly >>
rect 84 497 114 523
rect 194 497 224 523
rect 412 497 442 523
rect 484 497 514 523
rect 692 497 722 523
rect 776 497 806 523
rect 886 497 916 523
rect 84 219 114 387
rect 194 355 224 387
rect 156 339 346 355
rect 156 305 166 339
rect 200 305 302 339
rect 336 305 346 339
rect 156 289 346 305
rect 84 203 152 219
rect 84 169 108 203
rect 142 169 152 203
rect 84 153 152 169
rect 84 131 114 153
rect 194 131 224 289
rect 412 287 442 387
rect 388 271 442 287
rect 388 237 398 271
rect 432 237 442 271
rect 484 355 514 387
rect 484 339 538 355
rect 484 305 494 339
rect 528 305 538 339
rect 484 291 538 305
rect 484 261 610 291
rect 692 287 722 387
rect 388 221 442 237
rect 412 131 442 221
rect 484 203 538 219
rect 484 169 494 203
rect 528 169 538 203
rect 484 153 538 169
rect 580 176 610 261
rect 652 271 722 287
rect 652 237 662 271
rect 696 237 722 271
rect 652 221 722 237
rect 776 355 806 387
rect 776 339 844 355
rect 776 305 800 339
rect 834 305 844 339
rect 776 289 844 305
rect 484 131 514 153
rect 580 146 722 176
rect 692 131 722 146
rect 776 131 806 289
rect 886 219 916 387
rect 848 203 916 219
rect 848 169 858 203
rect 892 169 916 203
rect 848 153 916 169
rect 886 131 916 153
rect 84 21 114 47
rect 194 21 224 47
rect 412 21 442 47
rect 484 21 514 47
rect 692 21 722 47
rect 776 21 806 47
rect 886 21 916 47
<< polycont >>
rect 166 305 200 339
rect 302 305 336 339
rect 108 169 142 203
rect 398 237 432 271
rect 494 305 528 339
rect 494 169 528 203
rect 662 237 696 271
rect 800 305 834 339
rect 858 169 892 203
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
rect 137 489 171 527
rect 40 437 74 453
rect 137 439 171 455
rect 368 489 402 527
rect 40 339 74 403
rect 234 437 268 453
rect 368 439 402 455
rect 829 489 863 527
rect 166 339 200 355
rect 40 305 166 339
rect 40 107 74 305
rect 166 289 200 305
rect 108 203 156 219
rect 142 169 156 203
rect 108 153 156 169
rect 234 203 268 403
rect 600 437 634 453
rect 829 439 863 455
rect 926 437 960 453
rect 634 403 766 437
rect 600 387 634 403
rect 302 339 336 355
rect 336 305 494 339
rect 528 305 544 339
rect 302 289 336 305
rect 662 271 696 287
rect 382 237 398 271
rect 432 237 448 271
rect 662 203 696 237
rect 234 169 494 203
rect 528 169 696 203
rect 732 203 766 403
rect 800 339 834 355
rect 926 339 960 403
rect 834 305 960 339
rect 800 289 834 305
rect 858 203 892 219
rect 732 169 858 203
rect 234 107 268 169
rect 600 107 634 123
rect 732 107 766 169
rect 858 153 892 169
rect 926 107 960 305
rect 40 57 74 73
rect 137 91 171 107
rect 234 57 268 73
rect 368 91 402 107
rect 634 73 766 107
rect 829 91 863 107
rect 600 57 634 73
rect 926 57 960 73
rect 137 17 171 57
rect 368 17 402 57
rect 829 17 863 57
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
flabel locali s 121 153 155 187 0 FreeSans 340 0 0 0 CLK
port 1 nsew signal input
flabel locali s 397 237 431 271 0 FreeSans 340 0 0 0 D
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 926 221 960 255 0 FreeSans 340 0 0 0 Q
port 7 nsew signal output
rlabel metal1 s 0 -48 1012 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1012 592 1 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1012 544
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
<< end >>
