magic
tech sky130A
magscale 1 2
<< locali >>
rect 0 0 34 34
<< scnmos >>
rect 0 0 30 100
rect 30 0 60 50
<< properties >>
string FIXED_BBOX 0 0 100 100
<< end >>
