* ----------------------------------------------------------------------------
* cace_read_deck.spice  Read testbench deck with the solver settings
* ----------------------------------------------------------------------------
vvdd vdd 0 dc 1.8
.option abstol=1e-15 gmin=1e-16
.option method=gear
.end
