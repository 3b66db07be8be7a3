# ----------------------------------------------------------------------------
# filler.tcl  Periphery filler over a tap strip
# ----------------------------------------------------------------------------
# The well edge, the row line and the ties come from the periphery cell that
# the filler continues (gadsel_pch or gadsel_wdrv). The VDD rail also covers
# the half rail of the tap strip beyond its edge, and its contact sits on
# that edge, where it lands on the tap's own. The n-well overhangs both sides
# to its least width, since the strip is narrower.

proc gadsel_filler {args} {
    set a [gadsel::arguments gadsel_filler $args {name name width tapwidth height height well height
        line line ptap span ntap span}]
    dict with a {}
    lassign $line line_name span
    lassign $span line_low line_high
    lassign $ptap ptap0 ptap1
    lassign $ntap ntap0 ntap1
    if {!($ptap1 < $well && $well < $ntap0 && $ntap1 < $height)} {
        gadsel::fail gadsel_filler "ties at $ptap and $ntap um do not lie below and above the well edge $well um inside the height $height um"
    }
    gadsel::start $name

    set margin [expr {[gadsel::rule diff.space] / 2.0}]
    set side   [gadsel::rule nwell.ntap_encl]
    set xc     [gadsel::snap [expr {$width / 2.0}]]
    set rail   [gadsel::rule rail.width]

    # ties
    gadsel::tie p $margin [expr {$width - $margin}] $ptap0 $ptap1 $xc [expr {$rail / 2.0}]
    gadsel::tie n $side [expr {$width - $side}] $ntap0 $ntap1 $xc $height

    # well, line, rails and ports
    set overhang [expr {max(0.0, ([gadsel::rule nwell.width] - $width) / 2.0)}]
    gadsel::paint nwell [expr {-$overhang}] $well [expr {$width + $overhang}] $height
    gadsel::tracks $width [dict create $line_name $span] 1
    gadsel::paint metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail / 2.0}]
    gadsel::paint metal1 0 0 $width $rail
    gadsel::pin VDD metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail / 2.0}] 2 power
    gadsel::pin VSS metal1 0 0 $width $rail 3 ground
    gadsel::outline 0 0 $width $height
    magic::property LEFclass BLOCK
    return [dict create width $width height $height]
}
