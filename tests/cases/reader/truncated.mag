magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< pwell >>
rect 0 0 300 280
<< scnmos >>
rect 80 63 110 160
rect 80 160 110 250
<< ndiff >>
rect 29 201 63 250
rect 63 63 80 250
rect 110 63 151 250
<< ndiffc >>
rect 29 63 63 132
rect 29 132 63 201
rect 151 63 260 250
<< poly >>
rect 80 37 110 63
rect 80 250 110 276
<< polycont >>
rect 77 276 111 310
<< locali >>
rect 77 310 111 344
<< viali >>
rect 77 344 250 378
<< metal1 >>
rect 60 340 280 382
<< labels >>
flabel locali s 77 310 111 344 0 FreeSans 340 0 0 0 A
