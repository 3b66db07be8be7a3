* ----------------------------------------------------------------------------
* cace_read_deck.spice  Read testbench deck with solver settings and extracted cells
* ----------------------------------------------------------------------------
vvdd vdd 0 dc 1.8
.option abstol=1e-15 gmin=1e-16
.option method=gear
.include FOLDER/extracted/gadsel_pch.spice
.include FOLDER/extracted/gadsel_bit8t.spice
.subckt gadsel_pch PCHB WBL RBL VDD VSS
.ends
.subckt gadsel_bit8t WL WWL RWL WBL RBL VDD VSS VPB VNB
.ends
.end
