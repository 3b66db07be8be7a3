# ----------------------------------------------------------------------------
# tile.tcl  Rows of leaves and taps between precharge and drivers
# ----------------------------------------------------------------------------
# Row 0 lies on the driver row and is mirrored, so that both outer rows meet
# the periphery on VDD and every inner edge is a shared rail. Columns are bit
# or tap; a tap column takes the fillers in the periphery rows.

proc gadsel_tile {args} {
    set a [gadsel::arguments gadsel_tile $args {name name cells cells views folder rows rows columns columns}]
    dict with a {}
    gadsel::start $name
    magic::addpath $views

    set rail   [expr {[gadsel::rule rail.width] / 2.0}]
    set m2w    [expr {[gadsel::rule m2.width] / 2.0}]
    set leaf   [dict get $cells gadsel_bit8t]
    set height [dict get $leaf height]
    set driver [dict get $cells gadsel_wdrv]
    set charge [dict get $cells gadsel_pch]
    set bottom [dict get $driver height]
    set above  [expr {$bottom + $rows * $height}]
    set total  [expr {$above + [dict get $charge height]}]

    # ------------------------------------------------------------------------
    # Instances
    # ------------------------------------------------------------------------
    set x 0.0
    set column 0
    set starts {}
    foreach kind $columns {
        if {$kind eq "bit"} {
            lassign {gadsel_bit8t gadsel_wdrv gadsel_pch} core low high
            set tag c$column
            lappend starts $x
            incr column
        } else {
            lassign {gadsel_tap gadsel_wdrv_tap gadsel_pch_tap} core low high
            set tag t[llength $starts]
        }
        gadsel::place $low x_drv_$tag $x 0 [dict get $cells $low height] 0
        for {set row 0} {$row < $rows} {incr row} {
            gadsel::place $core x_r${row}_$tag $x [expr {$bottom + $row * $height}] $height [expr {$row % 2 == 0}]
        }
        gadsel::place $high x_pch_$tag $x $above [dict get $cells $high height] 1
        set x [expr {$x + [dict get $cells $core width]}]
    }
    set width $x

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    set first [dict get $cells [expr {[lindex $columns 0] eq "bit" ? "gadsel_bit8t" : "gadsel_tap"}] width]
    set index 1
    foreach line {WL WWL RWL} {
        lassign [dict get $leaf tracks $line] low high
        for {set row 0} {$row < $rows} {incr row} {
            set y0 [expr {$bottom + $row * $height}]
            if {$row % 2 == 0} {
                lassign [list [expr {$y0 + $height - $high}] [expr {$y0 + $height - $low}]] y1 y2
            } else {
                lassign [list [expr {$y0 + $low}] [expr {$y0 + $high}]] y1 y2
            }
            gadsel::pin $line$row metal1 0 $y1 $first $y2 $index signal input
            incr index
        }
    }
    set column 0
    foreach start $starts {
        lassign [dict get $driver d] x1 y1 x2 y2
        gadsel::pin D$column metal1 [expr {$start + $x1}] $y1 [expr {$start + $x2}] $y2 $index signal input
        incr index
        incr column
    }
    lassign [lindex [dict get $driver line] 1] low high
    gadsel::pin WE metal1 0 $low $first $high $index signal input
    incr index
    lassign [lindex [dict get $charge line] 1] low high
    gadsel::pin PCHB metal1 0 [expr {$total - $high}] $first [expr {$total - $low}] $index signal input
    incr index
    set column 0
    foreach start $starts {
        set xr [expr {$start + [dict get $leaf rbl]}]
        gadsel::pin RBL$column metal2 [expr {$xr - $m2w}] 0 [expr {$xr + $m2w}] $bottom $index signal output
        incr index
        incr column
    }

    # Rails of the rows, labelled piece by piece, since the tile leaves
    # them to the level above to join
    set supply {VDD 0 VSS 1}
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set net [expr {$edge % 2 ? "VSS" : "VDD"}]
        set y [expr {$bottom + $edge * $height}]
        set use [expr {$net eq "VDD" ? "power" : "ground"}]
        gadsel::pin $net metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] [expr {$index + [dict get $supply $net]}] $use
    }
    gadsel::pin VSS metal1 0 0 $width $rail [expr {$index + 1}] ground
    gadsel::pin VSS metal1 0 [expr {$total - $rail}] $width $total [expr {$index + 1}] ground

    gadsel::outline 0 0 $width $total
    magic::property LEFclass BLOCK
    return [dict create width $width height $total]
}

# An instance of cell with its lower edge at y; flip mirrors it about its
# own middle, so that its top edge lies at y.
proc gadsel::place {cell instance x y height flip} {
    set grid [gadsel::rule grid]
    set ux [expr {round($x / $grid)}]
    if {$flip} {
        magic::getcell $cell v child 0 0 parent $ux [expr {round(($y + $height) / $grid)}]
    } else {
        magic::getcell $cell child 0 0 parent $ux [expr {round($y / $grid)}]
    }
    magic::identify $instance
    magic::select clear
}
