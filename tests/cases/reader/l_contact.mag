magic
tech sky130A
magscale 1 2
<< locali >>
rect 0 0 34 34
<< ndiffc >>
rect 0 0 34 34
rect 34 0 68 34
rect 0 34 34 68
<< properties >>
string FIXED_BBOX 0 0 100 100
<< end >>
