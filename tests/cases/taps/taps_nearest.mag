magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 1200 200 1400 400
rect 2800 1000 2900 1200
rect 2700 1800 2900 2000
rect 1100 2600 1300 2800
rect 1800 3400 2300 3600
<< psubdiff >>
rect 0 200 100 400
rect 4000 200 4100 400
rect 0 1000 100 1200
rect 4000 1000 4100 1200
rect 0 1800 100 2000
rect 4000 1800 4100 2000
rect 0 2600 100 2800
rect 4000 2600 4100 2800
rect 0 3400 100 3600
rect 4000 3400 4100 3600
<< end >>
