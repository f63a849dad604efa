magic
tech sky130A
magscale 1 2
<< pfet >>
rect 0 40 120 70
<< nfetlvt >>
rect 240 0 270 100
<< scpmoshvt >>
rect 440 0 470 84
<< pdiff >>
rect 0 0 120 40
rect 0 70 120 110
rect 400 0 440 84
rect 470 0 510 84
<< ndif >>
rect 200 0 240 100
rect 270 0 310 100
<< p >>
rect -26 40 0 70
rect 120 40 146 70
rect 240 -26 270 0
rect 240 100 270 126
rect 440 -26 470 0
rect 440 84 470 110
<< ptapc >>
rect 560 0 594 34
<< ntap >>
rect 560 100 594 134
<< li >>
rect 560 34 594 100
<< properties >>
string FIXED_BBOX 0 0 620 200
string MASKHINTS_NSDM 0 0 620 100
<< end >>
