# ----------------------------------------------------------------------------
# outside.tcl  Plan with a guard box past the outline
# ----------------------------------------------------------------------------

set gadsel::drawn(taps_ring_good) {rows {{3 7}} tap_limit 5.0 tap_reason {guard box past the outline} guard {2 2 12 8}}
