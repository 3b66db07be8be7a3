magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 900 700 930 900
<< ndiff >>
rect 800 700 900 900
rect 930 700 1000 900
<< psubdiff >>
rect 600 700 700 800
<< metal1 >>
rect 0 0 2000 2000
<< end >>
