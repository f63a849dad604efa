magic
tech sky130A
magscale 1 2
timestamp 1797728322
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 29 21 523 193
rect 29 -17 63 21
<< scnmos >>
rect 84 47 114 167
rect 168 47 198 167
rect 348 47 378 167
<< scpmoshvt >>
rect 84 309 114 497
rect 168 309 198 497
rect 252 309 282 497
<< ndiff >>
rect 27 157 84 167
rect 27 123 39 157
rect 73 123 84 157
rect 27 89 84 123
rect 27 55 39 89
rect 73 55 84 89
rect 27 47 84 55
rect 114 47 168 167
rect 198 47 348 167
rect 378 157 435 167
rect 378 123 389 157
rect 423 123 435 157
rect 378 89 435 123
rect 378 55 389 89
rect 423 55 435 89
rect 378 47 435 55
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
rect 114 309 168 497
rect 198 309 252 497
rect 282 487 339 497
rect 282 453 293 487
rect 327 453 339 487
rect 282 419 339 453
rect 282 385 293 419
rect 327 385 339 419
rect 282 351 339 385
rect 282 317 293 351
rect 327 317 339 351
rect 282 309 339 317
<< ndiffc >>
rect 39 123 73 157
rect 39 55 73 89
rect 389 123 423 157
rect 389 55 423 89
<< pdiffc >>
rect 39 453 73 487
rect 39 385 73 419
rect 39 317 73 351
rect 293 453 327 487
rect 293 385 327 419
rect 293 317 327 351
<< poly >>
rect 84 497 114 523
rect 168 497 198 523
rect 252 497 282 523
rect 84 265 114 309
rect 168 265 198 309
rect 252 265 282 309
rect 21 249 114 265
rect 21 215 36 249
rect 70 215 114 249
rect 21 199 114 215
rect 156 249 210 265
rect 156 215 166 249
rect 200 215 210 249
rect 156 199 210 215
rect 252 249 306 265
rect 252 215 262 249
rect 296 215 306 249
rect 252 199 306 215
rect 348 249 485 265
rect 348 215 441 249
rect 475 215 485 249
rect 348 199 485 215
rect 84 167 114 199
rect 168 167 198 199
rect 348 167 378 199
rect 84 21 114 47
rect 168 21 198 47
rect 348 21 378 47
<< polycont >>
rect 36 215 70 249
rect 166 215 200 249
rect 262 215 296 249
rect 441 215 475 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 23 487 79 527
rect 23 453 39 487
rect 73 453 79 487
rect 23 419 79 453
rect 23 385 39 419
rect 73 385 79 419
rect 23 351 79 385
rect 23 317 39 351
rect 73 317 79 351
rect 23 301 79 317
rect 277 487 343 493
rect 277 453 293 487
rect 327 453 343 487
rect 277 419 343 453
rect 277 385 293 419
rect 327 385 343 419
rect 277 351 343 385
rect 277 317 293 351
rect 327 335 343 351
rect 327 317 407 335
rect 277 301 407 317
rect 20 249 86 265
rect 20 215 36 249
rect 70 215 86 249
rect 20 211 86 215
rect 121 249 200 265
rect 121 215 166 249
rect 121 199 200 215
rect 262 249 339 265
rect 296 215 339 249
rect 262 199 339 215
rect 23 157 79 173
rect 23 123 39 157
rect 73 123 79 157
rect 23 89 79 123
rect 23 55 39 89
rect 73 55 79 89
rect 23 17 79 55
rect 373 165 407 301
rect 441 249 523 265
rect 475 215 523 249
rect 441 199 523 215
rect 373 157 439 165
rect 373 123 389 157
rect 423 123 439 157
rect 373 89 439 123
rect 373 55 389 89
rect 423 55 439 89
rect 373 51 439 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 561 552 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 496 552 527
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 489 221 523 255 0 FreeSans 340 0 0 0 CK
port 3 nsew signal input
flabel locali s 305 221 339 255 0 FreeSans 340 0 0 0 CKN
port 4 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 305 425 339 459 0 FreeSans 340 0 0 0 Y
port 9 nsew signal output
rlabel metal1 s 0 -48 552 48 1 VGND
port 5 nsew ground bidirectional abutment
rlabel metal1 s 0 496 552 592 1 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 552 544
string MASKHINTS_NPC 0 195 552 269
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
<< end >>
