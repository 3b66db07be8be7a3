* ----------------------------------------------------------------------------
* limit.spice  Netlist of taps_limit, one nfet in each row
* ----------------------------------------------------------------------------
.subckt taps_limit VSS
X0 a g b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 c g d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
