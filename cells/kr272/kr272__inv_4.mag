magic
tech sky130A
magscale 1 2
timestamp 1797727811
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 75 21 477 193
rect 29 -17 63 21
<< scnmos >>
rect 132 47 162 167
rect 218 47 248 167
rect 304 47 334 167
rect 390 47 420 167
<< scpmoshvt >>
rect 132 309 162 497
rect 218 309 248 497
rect 304 309 334 497
rect 390 309 420 497
<< ndiff >>
rect 75 157 132 167
rect 75 123 87 157
rect 121 123 132 157
rect 75 89 132 123
rect 75 55 87 89
rect 121 55 132 89
rect 75 47 132 55
rect 162 157 218 167
rect 162 123 173 157
rect 207 123 218 157
rect 162 89 218 123
rect 162 55 173 89
rect 207 55 218 89
rect 162 47 218 55
rect 248 157 304 167
rect 248 123 259 157
rect 293 123 304 157
rect 248 89 304 123
rect 248 55 259 89
rect 293 55 304 89
rect 248 47 304 55
rect 334 157 390 167
rect 334 123 345 157
rect 379 123 390 157
rect 334 89 390 123
rect 334 55 345 89
rect 379 55 390 89
rect 334 47 390 55
rect 420 157 477 167
rect 420 123 431 157
rect 465 123 477 157
rect 420 89 477 123
rect 420 55 431 89
rect 465 55 477 89
rect 420 47 477 55
<< pdiff >>
rect 75 487 132 497
rect 75 453 87 487
rect 121 453 132 487
rect 75 419 132 453
rect 75 385 87 419
rect 121 385 132 419
rect 75 351 132 385
rect 75 317 87 351
rect 121 317 132 351
rect 75 309 132 317
rect 162 487 218 497
rect 162 453 173 487
rect 207 453 218 487
rect 162 419 218 453
rect 162 385 173 419
rect 207 385 218 419
rect 162 351 218 385
rect 162 317 173 351
rect 207 317 218 351
rect 162 309 218 317
rect 248 487 304 497
rect 248 453 259 487
rect 293 453 304 487
rect 248 419 304 453
rect 248 385 259 419
rect 293 385 304 419
rect 248 351 304 385
rect 248 317 259 351
rect 293 317 304 351
rect 248 309 304 317
rect 334 487 390 497
rect 334 453 345 487
rect 379 453 390 487
rect 334 419 390 453
rect 334 385 345 419
rect 379 385 390 419
rect 334 351 390 385
rect 334 317 345 351
rect 379 317 390 351
rect 334 309 390 317
rect 420 487 477 497
rect 420 453 431 487
rect 465 453 477 487
rect 420 419 477 453
rect 420 385 431 419
rect 465 385 477 419
rect 420 351 477 385
rect 420 317 431 351
rect 465 317 477 351
rect 420 309 477 317
<< ndiffc >>
rect 87 123 121 157
rect 87 55 121 89
rect 173 123 207 157
rect 173 55 207 89
rect 259 123 293 157
rect 259 55 293 89
rect 345 123 379 157
rect 345 55 379 89
rect 431 123 465 157
rect 431 55 465 89
<< pdiffc >>
rect 87 453 121 487
rect 87 385 121 419
rect 87 317 121 351
rect 173 453 207 487
rect 173 385 207 419
rect 173 317 207 351
rect 259 453 293 487
rect 259 385 293 419
rect 259 317 293 351
rect 345 453 379 487
rect 345 385 379 419
rect 345 317 379 351
rect 431 453 465 487
rect 431 385 465 419
rect 431 317 465 351
<< poly >>
rect 132 497 162 523
rect 218 497 248 523
rect 304 497 334 523
rect 390 497 420 523
rect 132 271 162 309
rect 218 271 248 309
rect 304 271 334 309
rect 390 271 420 309
rect 64 255 420 271
rect 64 221 74 255
rect 108 221 420 255
rect 64 205 420 221
rect 132 167 162 205
rect 218 167 248 205
rect 304 167 334 205
rect 390 167 420 205
rect 132 21 162 47
rect 218 21 248 47
rect 304 21 334 47
rect 390 21 420 47
<< polycont >>
rect 74 221 108 255
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 87 487 121 527
rect 259 487 293 527
rect 431 487 465 527
rect 87 419 121 453
rect 87 351 121 385
rect 157 453 173 487
rect 207 453 223 487
rect 157 419 223 453
rect 157 385 173 419
rect 207 385 223 419
rect 157 351 223 385
rect 157 317 173 351
rect 207 317 223 351
rect 259 419 293 453
rect 259 351 293 385
rect 329 453 345 487
rect 379 453 395 487
rect 329 419 395 453
rect 329 385 345 419
rect 379 385 395 419
rect 329 351 395 385
rect 329 317 345 351
rect 379 317 395 351
rect 431 419 465 453
rect 431 351 465 385
rect 87 301 121 317
rect 173 263 207 317
rect 259 301 293 317
rect 345 263 379 317
rect 431 301 465 317
rect 29 255 124 263
rect 29 221 74 255
rect 108 221 124 255
rect 29 213 124 221
rect 173 213 379 263
rect 87 157 121 173
rect 173 157 207 213
rect 259 157 293 173
rect 345 157 379 213
rect 431 157 465 173
rect 87 89 121 123
rect 157 123 173 157
rect 207 123 223 157
rect 157 89 223 123
rect 157 55 173 89
rect 207 55 223 89
rect 259 89 293 123
rect 329 123 345 157
rect 379 123 395 157
rect 329 89 395 123
rect 329 55 345 89
rect 379 55 395 89
rect 431 89 465 123
rect 87 17 121 55
rect 259 17 293 55
rect 431 17 465 55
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
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 Y
port 6 nsew signal output
rlabel metal1 s 0 -48 552 48 1 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 s 0 496 552 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 552 544
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
<< end >>
