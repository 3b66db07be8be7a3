HEADER 600
BGNLIB
tech sky130A
<< nwell >>
rect 0 485 294 889
