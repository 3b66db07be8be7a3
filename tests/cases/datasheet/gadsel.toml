# ----------------------------------------------------------------------------
# gadsel.toml  Small configuration for the datasheet tests
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet/limits.toml"
name    = "gadsel"

[[bench]]
name    = "hold"
cell    = "gadsel_bit8t"
command = "tclsh benches/hold.tcl"

[[bench]]
name    = "write"
cell    = "gadsel_bit8t"
command = "tclsh benches/write.tcl"

[[bench]]
name = "truth"
deck = "build/deck/gadsel_truth_tb.spice"
post = "tclsh benches/truth.tcl"

[[spec]]
name   = "write0_margin_1v8"
figure = "write.margin0_mv"
min    = 100
unit   = "mV"
about  = "write-0 margin at 1.8 V"
cell   = "gadsel_bit8t"
at     = {vdd = 1.8}

[[bench]]
name       = "taps"
cell       = "gadsel_tile"
command    = "magic -dnull -noconsole -rcfile rc rules/taps.tcl < /dev/null"
no_corners = "a rule on drawn geometry"

[[spec]]
name   = "taps_rule"
figure = "taps.violations"
max    = 0
about  = "tap and ring violations"
cell   = "gadsel_tile"
