magic
tech sky130A
magscale 1 2
timestamp 1798223835
<< checkpaint >>
rect -1260 -775 1554 2149
<< nwell >>
rect 0 485 294 889
<< end >>
