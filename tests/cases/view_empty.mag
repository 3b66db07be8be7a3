magic
tech sky130A
magscale 1 2
timestamp 1798223835
<< checkpaint >>
rect -1260 -775 1554 2149
<< labels >>
rlabel metal1 s 0 0 10 10 0 VDD
<< properties >>
string FIXED_BBOX 0 0 294 889
<< end >>
