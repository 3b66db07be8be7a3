* ----------------------------------------------------------------------------
* header_tt_mm_seed.spice  Typical models with mismatch and a seed
* ----------------------------------------------------------------------------
* The tests put the kit's path in place of @PDK_ROOT@.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd=0.7
.param vddh=1.8
.option seed=7
