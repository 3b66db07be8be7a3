* ----------------------------------------------------------------------------
* cace_pch_extracted.spice  Precharge as signoff extracts it
* ----------------------------------------------------------------------------
* gadsel_pch, extracted by Magic
.subckt gadsel_pch PCHB WBL RBL VDD VSS
X0 RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.12 as=0.2226 ps=2.21 w=0.84 l=0.15
X1 VDD PCHB RBL VDD sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.1176 ps=1.12 w=0.84 l=0.15
Cw0 PCHB RBL 1.1705e-16
Cw1 PCHB VDD 2.9071e-16
Cw2 PCHB VSS 3.4566e-16
Cw3 PCHB WBL 3.498e-17
Cw4 RBL VDD 2.869e-16
Cw5 RBL VSS 1.7841e-16
Cw6 RBL WBL 5.501e-17
Cw7 VDD VSS 1.18423e-15
Cw8 VDD WBL 6.953e-17
Cw9 VSS WBL 1.569e-16
.ends gadsel_pch
