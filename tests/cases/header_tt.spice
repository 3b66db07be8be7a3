* ----------------------------------------------------------------------------
* header_tt.spice  Typical models at 27 C for the bench tests
* ----------------------------------------------------------------------------
* The tests put the kit's path in place of @PDK_ROOT@.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=0.7
.param vddh=1.8
