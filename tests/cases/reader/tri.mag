magic
tech sky130A
magscale 1 2
<< locali >>
rect 0 0 34 34
<< metal1 >>
tri 0 0 34 34 se
<< properties >>
string FIXED_BBOX 0 0 100 100
<< end >>
