magic
tech sky130A
magscale 1 2
<< locali >>
rect 0 0 34 34
<< scnmos >>
rect 40 0 70 100
<< properties >>
string FIXED_BBOX 0 0 100 100
<< end >>
