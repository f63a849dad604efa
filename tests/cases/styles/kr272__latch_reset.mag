magic
tech sky130A
magscale 1 2
timestamp 1797757401
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 28 21 1260 193
rect 29 -17 63 21
<< scnmos >>
rect 84 47 114 131
rect 194 47 224 131
rect 407 47 437 137
rect 491 47 521 137
rect 604 47 634 119
rect 690 47 720 119
rect 800 47 830 119
rect 1148 47 1178 131
<< scpmoshvt >>
rect 84 387 114 497
rect 194 387 224 497
rect 491 413 521 497
rect 604 413 634 497
rect 690 413 720 497
rect 800 413 830 497
rect 952 413 982 497
rect 1148 413 1178 497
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
rect 351 91 407 137
rect 351 57 363 91
rect 397 57 407 91
rect 351 47 407 57
rect 437 103 491 137
rect 437 69 447 103
rect 481 69 491 103
rect 437 47 491 69
rect 521 119 571 137
rect 521 47 604 119
rect 634 99 690 119
rect 634 65 644 99
rect 678 65 690 99
rect 634 47 690 65
rect 720 47 800 119
rect 830 103 886 119
rect 830 69 840 103
rect 874 69 886 103
rect 830 47 886 69
rect 1092 91 1148 131
rect 1092 57 1104 91
rect 1138 57 1148 91
rect 1092 47 1148 57
rect 1178 107 1234 131
rect 1178 73 1188 107
rect 1222 73 1234 107
rect 1178 47 1234 73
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
rect 423 489 491 497
rect 423 455 435 489
rect 469 455 491 489
rect 423 413 491 455
rect 521 413 604 497
rect 634 467 690 497
rect 634 433 644 467
rect 678 433 690 467
rect 634 413 690 433
rect 720 413 800 497
rect 830 489 952 497
rect 830 455 874 489
rect 908 455 952 489
rect 830 413 952 455
rect 982 467 1038 497
rect 982 433 992 467
rect 1026 433 1038 467
rect 982 413 1038 433
rect 1092 489 1148 497
rect 1092 455 1104 489
rect 1138 455 1148 489
rect 1092 413 1148 455
rect 1178 467 1234 497
rect 1178 433 1188 467
rect 1222 433 1234 467
rect 1178 413 1234 433
rect 224 387 280 403
<< ndiffc >>
rect 40 73 74 107
rect 137 57 171 91
rect 234 73 268 107
rect 363 57 397 91
rect 447 69 481 103
rect 644 65 678 99
rect 840 69 874 103
rect 1104 57 1138 91
rect 1188 73 1222 107
<< pdiffc >>
rect 40 403 74 437
rect 137 455 171 489
rect 234 403 268 437
rect 435 455 469 489
rect 644 433 678 467
rect 874 455 908 489
rect 992 433 1026 467
rect 1104 455 1138 489
rect 1188 433 1222 467
<< poly >>
rect 84 497 114 523
rect 194 497 224 523
rect 491 497 521 523
rect 604 497 634 523
rect 690 497 720 523
rect 800 497 830 523
rect 952 497 982 523
rect 1148 497 1178 523
rect 84 219 114 387
rect 194 355 224 387
rect 302 355 368 359
rect 156 349 368 355
rect 156 339 318 349
rect 156 305 166 339
rect 200 315 318 339
rect 352 315 368 349
rect 200 305 368 315
rect 156 289 362 305
rect 84 203 152 219
rect 84 169 108 203
rect 142 169 152 203
rect 84 153 152 169
rect 84 131 114 153
rect 194 131 224 289
rect 369 213 437 229
rect 491 225 521 413
rect 604 382 634 413
rect 568 366 634 382
rect 690 375 720 413
rect 568 332 578 366
rect 612 332 634 366
rect 568 316 634 332
rect 676 365 742 375
rect 676 331 692 365
rect 726 331 742 365
rect 676 321 742 331
rect 604 279 634 316
rect 800 291 830 413
rect 604 249 720 279
rect 369 179 379 213
rect 413 179 437 213
rect 369 163 437 179
rect 407 137 437 163
rect 479 209 533 225
rect 479 175 489 209
rect 523 175 533 209
rect 479 159 533 175
rect 594 191 648 207
rect 491 137 521 159
rect 594 157 604 191
rect 638 157 648 191
rect 594 141 648 157
rect 604 119 634 141
rect 690 119 720 249
rect 800 275 872 291
rect 800 241 828 275
rect 862 241 872 275
rect 800 225 872 241
rect 800 119 830 225
rect 952 223 982 413
rect 1148 375 1178 413
rect 1096 359 1178 375
rect 1096 325 1106 359
rect 1140 325 1178 359
rect 1096 309 1178 325
rect 940 207 994 223
rect 940 173 950 207
rect 984 173 994 207
rect 940 157 994 173
rect 1148 131 1178 309
rect 84 21 114 47
rect 194 21 224 47
rect 407 21 437 47
rect 491 21 521 47
rect 604 21 634 47
rect 690 21 720 47
rect 800 21 830 47
rect 1148 21 1178 47
<< polycont >>
rect 166 305 200 339
rect 318 315 352 349
rect 108 169 142 203
rect 578 332 612 366
rect 692 331 726 365
rect 379 179 413 213
rect 489 175 523 209
rect 604 157 638 191
rect 828 241 862 275
rect 1106 325 1140 359
rect 950 173 984 207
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
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1288 561
rect 137 489 171 527
rect 40 437 74 453
rect 137 439 171 455
rect 435 489 469 527
rect 874 489 908 527
rect 40 339 74 403
rect 234 437 268 453
rect 435 439 469 455
rect 644 467 678 483
rect 678 433 794 467
rect 1104 489 1138 527
rect 874 439 908 455
rect 992 467 1026 483
rect 644 417 678 433
rect 166 339 200 355
rect 40 305 166 339
rect 40 107 74 305
rect 166 289 200 305
rect 234 281 268 403
rect 578 366 612 382
rect 302 315 318 349
rect 352 332 578 349
rect 692 365 726 381
rect 352 315 612 332
rect 646 331 692 365
rect 646 315 726 331
rect 760 359 794 433
rect 1104 439 1138 455
rect 1188 467 1222 483
rect 992 359 1026 433
rect 1106 359 1140 375
rect 760 325 1106 359
rect 646 281 680 315
rect 234 247 680 281
rect 108 203 156 219
rect 142 169 156 203
rect 108 153 156 169
rect 234 107 268 247
rect 377 179 379 213
rect 413 179 429 213
rect 473 175 489 209
rect 523 175 539 209
rect 646 191 680 247
rect 489 153 523 175
rect 588 157 604 191
rect 638 157 680 191
rect 40 57 74 73
rect 137 91 171 107
rect 234 57 268 73
rect 363 91 397 107
rect 137 17 171 57
rect 363 17 397 57
rect 760 99 794 325
rect 1106 309 1140 325
rect 828 275 862 291
rect 1188 275 1222 433
rect 862 241 1264 275
rect 828 225 862 241
rect 1188 221 1264 241
rect 934 173 950 207
rect 984 173 1000 207
rect 949 153 983 173
rect 447 53 481 69
rect 628 65 644 99
rect 678 65 794 99
rect 1188 107 1222 221
rect 840 53 874 69
rect 1104 91 1138 107
rect 1188 57 1222 73
rect 1104 17 1138 57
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1288 17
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
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 343 179 377 213
rect 447 103 481 119
rect 447 85 481 103
rect 1000 173 1034 207
rect 840 103 874 119
rect 840 85 874 103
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
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
<< metal1 >>
rect 0 561 1288 592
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
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1288 561
rect 0 496 1288 527
rect 331 213 1046 219
rect 331 179 343 213
rect 377 207 1046 213
rect 377 179 1000 207
rect 331 173 1000 179
rect 1034 173 1046 207
rect 331 167 1046 173
rect 435 119 886 125
rect 435 85 447 119
rect 481 85 840 119
rect 874 85 886 119
rect 435 79 886 85
rect 0 17 1288 48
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1288 17
rect 0 -48 1288 -17
<< labels >>
flabel locali s 489 153 523 187 0 FreeSans 340 0 0 0 D
port 1 nsew signal input
flabel locali s 121 153 155 187 0 FreeSans 340 0 0 0 GATE
port 2 nsew signal input
flabel locali s 949 153 983 187 0 FreeSans 340 0 0 0 RESET_B
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 1225 221 1259 255 0 FreeSans 340 0 0 0 Q
port 8 nsew signal output
rlabel metal1 s 0 -48 1288 48 1 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1288 592 1 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1288 544
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 271 1288 582
<< end >>
