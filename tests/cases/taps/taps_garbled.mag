magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 200 200 400
<< psubdiff >>
rect 0 200 100 300
<< end >>
