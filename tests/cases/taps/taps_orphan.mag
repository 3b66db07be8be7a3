magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 200 100 300
use taps_nochild  x_child
timestamp 0
transform 1 0 0 0 1 0
box 0 0 400 400
<< end >>
