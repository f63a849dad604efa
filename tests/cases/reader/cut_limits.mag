magic
tech sky130A
magscale 1 2
<< ndiffc >>
rect 0 0 102 34
rect 0 100 101 134
<< viali >>
rect 0 200 106 234
rect 0 300 105 334
rect 0 400 102 434
<< properties >>
string FIXED_BBOX 0 0 120 440
<< end >>
