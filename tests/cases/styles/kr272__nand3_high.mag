magic
tech sky130A
magscale 1 2
timestamp 1797740493
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 29 21 431 193
rect 29 -17 63 21
<< scnmos >>
rect 93 47 123 157
rect 177 47 207 157
rect 261 47 291 157
<< scpmoshvt >>
rect 93 377 123 497
rect 177 377 207 497
rect 261 377 291 497
<< ndiff >>
rect 37 89 93 157
rect 37 55 49 89
rect 83 55 93 89
rect 37 47 93 55
rect 123 47 177 157
rect 207 47 261 157
rect 291 149 347 157
rect 291 115 301 149
rect 335 115 347 149
rect 291 47 347 115
<< pdiff >>
rect 37 489 93 497
rect 37 455 49 489
rect 83 455 93 489
rect 37 419 93 455
rect 37 385 49 419
rect 83 385 93 419
rect 37 377 93 385
rect 123 419 177 497
rect 123 385 133 419
rect 167 385 177 419
rect 123 377 177 385
rect 207 489 261 497
rect 207 455 217 489
rect 251 455 261 489
rect 207 419 261 455
rect 207 385 217 419
rect 251 385 261 419
rect 207 377 261 385
rect 291 419 347 497
rect 291 385 301 419
rect 335 385 347 419
rect 291 377 347 385
<< ndiffc >>
rect 49 55 83 89
rect 301 115 335 149
<< pdiffc >>
rect 49 455 83 489
rect 49 385 83 419
rect 133 385 167 419
rect 217 455 251 489
rect 217 385 251 419
rect 301 385 335 419
<< poly >>
rect 93 497 123 523
rect 177 497 207 523
rect 261 497 291 523
rect 384 459 438 475
rect 384 425 394 459
rect 428 425 438 459
rect 384 409 438 425
rect 93 271 123 377
rect 177 271 207 377
rect 261 337 291 377
rect 384 337 414 409
rect 261 307 414 337
rect 49 255 123 271
rect 49 221 65 255
rect 99 221 123 255
rect 49 205 123 221
rect 165 255 219 271
rect 165 221 175 255
rect 209 221 219 255
rect 165 205 219 221
rect 93 157 123 205
rect 177 157 207 205
rect 261 157 291 307
rect 93 21 123 47
rect 177 21 207 47
rect 261 21 291 47
<< polycont >>
rect 394 425 428 459
rect 65 221 99 255
rect 175 221 209 255
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 49 489 83 527
rect 49 419 83 455
rect 217 489 251 527
rect 49 369 83 385
rect 133 419 167 435
rect 133 323 167 385
rect 217 419 251 455
rect 394 459 431 475
rect 217 369 251 385
rect 301 419 335 435
rect 428 425 431 459
rect 394 409 431 425
rect 301 323 335 385
rect 133 289 335 323
rect 25 221 65 255
rect 99 221 115 255
rect 159 221 175 255
rect 209 221 247 255
rect 301 149 335 289
rect 49 89 83 105
rect 301 99 335 115
rect 49 17 83 55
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
flabel locali s 29 221 63 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 397 425 431 459 0 FreeSans 340 0 0 0 C
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 213 289 247 323 0 FreeSans 340 0 0 0 Y
port 8 nsew signal output
rlabel metal1 s 0 -48 460 48 1 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 s 0 496 460 592 1 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
<< end >>
