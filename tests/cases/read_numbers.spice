* ----------------------------------------------------------------------------
* read_numbers.spice  Device and parasitic lines at the edge of the reader
* ----------------------------------------------------------------------------
.subckt edge A B C D
X0 A B C D sky130_fd_pr__nfet_01v8 ad=0 pd=.5 as=+1e-3 ps=2. w=0.42 l=1.5E-1
C0 A D 1.2e-17
R0 B C 30Meg

.ends
