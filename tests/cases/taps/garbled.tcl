# ----------------------------------------------------------------------------
# garbled.tcl  Plan cut off inside its dict
# ----------------------------------------------------------------------------

set gadsel::drawn(taps_limit) {rows {{0 4} {4 8}} tap_limit 5.0 tap_reason {unclosed brace}
