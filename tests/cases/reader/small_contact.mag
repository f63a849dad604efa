magic
tech sky130A
magscale 1 2
<< locali >>
rect 0 0 34 34
<< ndiffc >>
rect 0 0 33 34
<< properties >>
string FIXED_BBOX 0 0 100 100
<< end >>
