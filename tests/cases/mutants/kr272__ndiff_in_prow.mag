magic
tech sky130A
magscale 1 2
timestamp 1797715916
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 21 250 193
rect 29 -17 63 21
<< scnmos >>
rect 155 47 185 167
<< scpmoshvt >>
rect 155 309 185 497
<< ndiff >>
rect 98 317 110 351
rect 98 157 155 167
rect 98 123 110 157
rect 144 123 155 157
rect 98 89 155 123
rect 98 55 110 89
rect 144 55 155 89
rect 98 47 155 55
rect 185 157 242 167
rect 185 123 196 157
rect 230 123 242 157
rect 185 89 242 123
rect 185 55 196 89
rect 230 55 242 89
rect 185 47 242 55
<< pdiff >>
rect 98 487 155 497
rect 98 453 110 487
rect 144 453 155 487
rect 98 419 155 453
rect 98 385 110 419
rect 144 385 155 419
rect 98 351 155 385
rect 98 317 110 351
rect 144 317 155 351
rect 98 309 155 317
rect 185 487 242 497
rect 185 453 196 487
rect 230 453 242 487
rect 185 419 242 453
rect 185 385 196 419
rect 230 385 242 419
rect 185 351 242 385
rect 185 317 196 351
rect 230 317 242 351
rect 185 309 242 317
<< ndiffc >>
rect 110 123 144 157
rect 110 55 144 89
rect 196 123 230 157
rect 196 55 230 89
<< pdiffc >>
rect 110 453 144 487
rect 110 385 144 419
rect 110 317 144 351
rect 196 453 230 487
rect 196 385 230 419
rect 196 317 230 351
<< poly >>
rect 155 497 185 523
rect 155 271 185 309
rect 88 255 185 271
rect 88 221 104 255
rect 138 221 185 255
rect 88 205 185 221
rect 155 167 185 205
rect 155 21 185 47
<< polycont >>
rect 104 221 138 255
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 110 487 144 527
rect 110 419 144 453
rect 110 351 144 385
rect 180 453 196 487
rect 230 453 247 487
rect 180 419 247 453
rect 180 385 196 419
rect 230 385 247 419
rect 180 351 247 385
rect 230 317 247 351
rect 110 301 144 317
rect 29 221 104 255
rect 138 221 154 255
rect 110 157 144 173
rect 213 157 247 317
rect 110 89 144 123
rect 180 123 196 157
rect 230 123 247 157
rect 180 89 247 123
rect 180 55 196 89
rect 230 55 247 89
rect 110 17 144 55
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
rlabel metal1 s 0 -48 276 48 1 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 s 0 496 276 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
