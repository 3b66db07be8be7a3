magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 200 200 400 300
rect 200 700 400 900
rect 200 1800 400 2000
<< psubdiff >>
rect 0 200 100 300
rect 0 1000 100 1100
<< end >>
