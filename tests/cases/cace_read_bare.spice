* ----------------------------------------------------------------------------
* cace_read_bare.spice  Read testbench deck with Gear's method alone
* ----------------------------------------------------------------------------
vvdd vdd 0 dc 1.8
.option method=gear
.end
