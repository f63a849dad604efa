magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 155 497 185 523
rect 155 21 185 47
<< locali >>
rect 29 221 104 255
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
