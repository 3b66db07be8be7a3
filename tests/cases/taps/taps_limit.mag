magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 800 200 830 400
rect 800 1000 830 1200
<< ndiff >>
rect 600 200 800 400
rect 830 200 1000 400
rect 1034 200 1099 400
rect 600 1000 800 1200
rect 830 1000 1000 1200
rect 1034 1000 1101 1200
<< ndiffc >>
rect 1000 200 1034 400
rect 1000 1000 1034 1200
<< psubdiff >>
rect 0 200 100 400
rect 0 1000 100 1200
<< end >>
