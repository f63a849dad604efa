magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 258 582
<< pwell >>
rect 0 0 220 240
<< nmoslvt >>
rect 87 80 117 210
<< ndiff >>
rect 30 80 87 128
rect 30 128 40 162
rect 30 162 87 210
rect 74 128 87 162
rect 117 80 180 128
rect 117 128 130 162
rect 117 162 180 210
rect 164 128 180 162
<< ndiffc >>
rect 40 128 74 162
rect 130 128 164 162
<< poly >>
rect 69 279 135 295
rect 69 295 85 329
rect 69 329 135 345
rect 87 54 117 80
rect 87 210 117 279
rect 119 295 135 329
<< polycont >>
rect 85 295 119 329
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 32 17 82 128
rect 32 128 40 162
rect 32 162 82 178
rect 63 -17 121 17
rect 63 527 220 561
rect 74 128 82 162
rect 76 286 128 295
rect 76 295 85 329
rect 76 329 128 338
rect 119 295 128 329
rect 124 112 170 128
rect 124 128 130 162
rect 124 162 170 250
rect 155 -17 220 17
rect 164 128 170 162
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
<< metal1 >>
rect 0 -48 220 -17
rect 0 -17 29 17
rect 0 17 220 48
rect 0 496 220 527
rect 0 527 29 561
rect 0 561 220 592
rect 63 -17 121 17
rect 63 527 220 561
rect 155 -17 220 17
<< labels >>
flabel locali s 85 295 119 329 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 130 180 164 214 0 FreeSans 340 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel pwell s 46 0 46 0 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel locali s 40 60 74 94 0 FreeSans 340 0 0 0 N1
<< properties >>
string FIXED_BBOX 0 0 220 544
string LEFclass CORE
string LEFsite kr408site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 -38 220 280
string MASKHINTS_NSDM 0 -38 220 380
string MASKHINTS_PSDM 0 380 220 582
string MASKHINTS_STDCELL 0 0 220 544
<< end >>
