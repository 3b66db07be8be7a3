# ----------------------------------------------------------------------------
# other.tcl  Plan of another cell than its layout
# ----------------------------------------------------------------------------

set gadsel::drawn(taps_nearest) {rows {{0 4}} tap_limit 5.0 tap_reason {plan of another cell}}
