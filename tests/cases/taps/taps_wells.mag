magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 500 4200 800
<< ndiff >>
rect 3600 100 3800 200
<< pdiff >>
rect 200 500 400 600
<< psubdiff >>
rect 0 100 100 200
<< nsubdiff >>
rect 4000 600 4100 700
<< end >>
