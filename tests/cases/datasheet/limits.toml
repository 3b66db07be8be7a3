# ----------------------------------------------------------------------------
# limits.toml  Two corners and a few rows for the datasheet tests
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.8
temp    = -40

[[spec]]
name   = "hold_snm"
figure = "hold.snm_mv"
min    = 80
unit   = "mV"
about  = "hold static noise margin"
cell   = "gadsel_bit8t"
at     = {vdd = 0.7}

[[spec]]
name   = "drv"
figure = "hold.drv_mv"
max    = 450
unit   = "mV"
about  = "data retention voltage"
cell   = "gadsel_bit8t"
at     = {vdd = 0.7}

[[spec]]
name    = "hold_snm_mc"
figure  = "hold.snm_mv"
min     = 80
unit    = "mV"
about   = "hold static noise margin, every mismatch sample"
cell    = "gadsel_bit8t"
at      = {vdd = 0.7}
samples = 3
corners = ["sf"]

[[spec]]
name   = "cell_area"
figure = "gadsel_bit8t.area_um2"
max    = 14
unit   = "um2"
about  = "bit cell area"

[[spec]]
name   = "truth_table"
figure = "truth.errors"
max    = 0
about  = "control levels and data"
cell   = "gadsel_bit8t"
at     = {vdd = [0.7, 1.8]}

[[spec]]
name    = "write_energy"
figure  = "write.energy_fj"
unit    = "fJ"
about   = "write energy per bit"
cell    = "gadsel_bit8t"
at      = {vdd = 0.7}
stretch = true

[[spec]]
name    = "standby_ratio"
figure  = "versus.standby_ratio"
max     = 0.303
about   = "standby leakage of the 8T over the 6T reference"
cell    = "gadsel_bit8t"
at      = {vdd = 0.7}
stretch = true
