* ----------------------------------------------------------------------------
* read_expressions.spice  Schematic device line with the kit's area expressions
* ----------------------------------------------------------------------------
.subckt expressions Q QB VDD VPB
XM1 Q QB VDD VPB sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'  ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
