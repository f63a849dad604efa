magic
tech sky130A
magscale 1 2
<< locali >>
rect 0 0 34 34
<< metal1 >>
rect 0 0 34
<< properties >>
string FIXED_BBOX 0 0 100 100
<< end >>
