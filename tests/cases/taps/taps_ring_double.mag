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
rect 0 0 2000 100
rect 0 1900 2000 2000
rect 0 100 100 1900
rect 1900 100 2000 1900
rect 200 200 1800 300
rect 200 1700 1800 1800
rect 200 300 300 1700
rect 1700 300 1800 1700
<< psubdiffcont >>
rect 900 20 1000 80
<< metal1 >>
rect 0 0 2000 2000
<< end >>
