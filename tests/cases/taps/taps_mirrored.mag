magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 500 2000 1100
<< nmos >>
rect 270 100 300 300
rect 270 1300 300 1500
<< pmos >>
rect 270 600 300 700
rect 270 900 300 1000
<< ndiff >>
rect 200 100 270 300
rect 300 100 400 300
rect 200 1300 270 1500
rect 300 1300 400 1500
<< pdiff >>
rect 200 600 270 700
rect 300 600 400 700
rect 200 900 270 1000
rect 300 900 400 1000
<< psubdiff >>
rect 0 100 100 200
rect 0 1400 100 1500
<< nsubdiff >>
rect 0 860 100 940
<< end >>
