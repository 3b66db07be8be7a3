# ----------------------------------------------------------------------------
# tile.tcl  Small macro of leaf rows with every edge cell
# ----------------------------------------------------------------------------
# Row 0 lies on the driver row and is mirrored, so that both outer rows meet
# the periphery on VDD and every inner edge is a shared rail. A dummy row
# lies below and above the leaf rows, a dummy column left and right of
# them, and a row end closes each row; the guard ring encloses the whole.

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

# Columns, rows and extents of the tile from the drawn cells. rows and
# columns are those of the leaf rows; the plan adds the edge cells.
proc gadsel::tile_plan {cells rows columns} {
    set kinds [concat rowend dummy $columns dummy rowend]
    set core   [dict create bit gadsel_bit8t tap gadsel_tap dummy gadsel_dummy rowend gadsel_rowend]
    set height [dict get $cells gadsel_bit8t height]
    set bottom [dict get $cells gadsel_wdrv height]
    set all    [expr {$rows + 2}]
    set above  [expr {$bottom + $all * $height}]

    set x 0.0
    set starts {}
    set widths {}
    foreach kind $kinds {
        lappend starts $x
        set width [dict get $cells [dict get $core $kind] width]
        lappend widths $width
        set x [expr {$x + $width}]
    }

    # The periphery runs over the leaf and tap columns only
    set first [lindex $starts 2]
    set last  [expr {[lindex $starts end-2] + [lindex $widths end-2]}]

    # Tap limit: a diffusion in the middle of the longest run between two
    # strips lies half the run from the strips on either side, and the
    # strip itself is added because its tap sits inside it
    set run 0.0
    set longest 0.0
    set widest 0.0
    foreach kind $kinds width $widths {
        if {$kind in {tap rowend}} {
            set widest [expr {max($widest, $width)}]
            set run 0.0
        } else {
            set run [expr {$run + $width}]
            set longest [expr {max($longest, $run)}]
        }
    }
    set limit [gadsel::snap [expr {$longest / 2.0 + $widest}]]
    set reason [format "half the longest run of %.3f um between two tap strips plus the widest strip of %.3f um" $longest $widest]

    dict create kinds $kinds starts $starts widths $widths width $x \
        height [expr {$above + [dict get $cells gadsel_pch height]}] bottom $bottom above $above \
        row_height $height all_rows $all first $first last $last tap_limit $limit tap_reason $reason
}

# ----------------------------------------------------------------------------
# Tile
# ----------------------------------------------------------------------------

proc gadsel_tile {args} {
    set a [gadsel::arguments gadsel_tile $args {name name cells cells views folder rows rows columns columns}]
    dict with a {}
    set plan [gadsel::tile_plan $cells $rows $columns]
    gadsel::start $name
    magic::addpath $views

    set rail   [expr {[gadsel::rule rail.width] / 2.0}]
    set m2w    [expr {[gadsel::rule m2.width] / 2.0}]
    set leaf   [dict get $cells gadsel_bit8t]
    set height [dict get $plan row_height]
    set driver [dict get $cells gadsel_wdrv]
    set charge [dict get $cells gadsel_pch]
    set rowend [dict get $cells gadsel_rowend]
    set bottom [dict get $plan bottom]
    set above  [dict get $plan above]
    set total  [dict get $plan height]
    set width  [dict get $plan width]
    set all    [dict get $plan all_rows]
    set first  [dict get $plan first]
    set last   [dict get $plan last]

    # ------------------------------------------------------------------------
    # Instances
    # ------------------------------------------------------------------------
    set column 0
    set bits {}
    set dummies {}
    foreach kind [dict get $plan kinds] x [dict get $plan starts] cell_width [dict get $plan widths] {
        for {set row 0} {$row < $all} {incr row} {
            set y [expr {$bottom + $row * $height}]
            set flip [expr {$row % 2 == 0}]
            set edge_row [expr {$row == 0 || $row == $all - 1}]
            switch -- $kind {
                rowend {
                    # the left row end is mirrored, its outer edge at x = 0
                    set left [expr {$x == 0.0}]
                    gadsel::place gadsel_rowend x_r${row}_e$column $x $y $height $flip $left $cell_width
                }
                dummy {
                    gadsel::place gadsel_dummy x_r${row}_d$column $x $y $height $flip
                }
                tap {
                    gadsel::place gadsel_tap x_r${row}_t$column $x $y $height $flip
                }
                bit {
                    set cell [expr {$edge_row ? "gadsel_dummy" : "gadsel_bit8t"}]
                    gadsel::place $cell x_r${row}_c[llength $bits] $x $y $height $flip
                }
            }
        }
        switch -- $kind {
            bit {
                set tag c[llength $bits]
                gadsel::place gadsel_wdrv x_drv_$tag $x 0 [dict get $driver height] 0
                gadsel::place gadsel_pch x_pch_$tag $x $above [dict get $charge height] 1
                lappend bits $x
            }
            tap {
                gadsel::place gadsel_wdrv_tap x_drv_t$column $x 0 [dict get $cells gadsel_wdrv_tap height] 0
                gadsel::place gadsel_pch_tap x_pch_t$column $x $above [dict get $cells gadsel_pch_tap height] 1
            }
            dummy {
                lappend dummies $x
            }
        }
        incr column
    }
    gadsel::place gadsel_guard x_guard 0 0 0 0

    # ------------------------------------------------------------------------
    # Dummy column ties
    # ------------------------------------------------------------------------
    # RBL of a dummy column meets the VDD rail on both outer edges of the
    # rows. WBL runs on past them to the guard ring's strap, because every
    # inner VSS rail has a WL track a bare spacing from it, too near for the
    # pad of a via.
    set guard [dict get $cells gadsel_guard]
    lassign [dict get $guard segments bottom] - y1 - y2
    set low [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $guard segments top] - y1 - y2
    set high [expr {($y1 + $y2) / 2.0}]
    foreach x $dummies {
        set xw [expr {$x + [dict get $leaf wbl]}]
        set xr [expr {$x + [dict get $leaf rbl]}]
        gadsel::via1 $xr $bottom x y
        gadsel::via1 $xr $above x y

        # The via pad stands 10 nm past the rail, which leaves a notch
        # against the rail of a periphery row beside it, so the pad's
        # height runs on to that row.
        if {$xr < $first} {
            set pad [expr {[gadsel::rule via1.size] / 2.0}]
            foreach y [list $bottom $above] {
                gadsel::paint metal1 $xr [expr {$y - $pad}] $first [expr {$y + $pad}]
            }
        }
        gadsel::via1 $xw $low x y
        gadsel::via1 $xw $high x y
        gadsel::paint metal2 [expr {$xw - $m2w}] $low [expr {$xw + $m2w}] $bottom
        gadsel::paint metal2 [expr {$xw - $m2w}] $above [expr {$xw + $m2w}] $high
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    # Row lines on the metal2 pins of the left row ends, mirrored
    set index 1
    set end_width [dict get $rowend width]
    foreach line {WL WWL RWL} {
        lassign [dict get $rowend pins $line] x1 y1 x2 y2
        for {set row 1} {$row < $all - 1} {incr row} {
            set y0 [expr {$bottom + $row * $height}]
            if {$row % 2 == 0} {
                lassign [list [expr {$y0 + $height - $y2}] [expr {$y0 + $height - $y1}]] low high
            } else {
                lassign [list [expr {$y0 + $y1}] [expr {$y0 + $y2}]] low high
            }
            gadsel::pin $line[expr {$row - 1}] metal2 [expr {$end_width - $x2}] $low [expr {$end_width - $x1}] $high \
                $index signal input
            incr index
        }
    }
    set column 0
    foreach start $bits {
        lassign [dict get $driver d] x1 y1 x2 y2
        gadsel::pin D$column metal1 [expr {$start + $x1}] $y1 [expr {$start + $x2}] $y2 $index signal input
        incr index
        incr column
    }
    set periphery [dict get $cells [expr {[lindex $columns 0] eq "bit" ? "gadsel_bit8t" : "gadsel_tap"}] width]
    lassign [lindex [dict get $driver line] 1] low high
    gadsel::pin WE metal1 $first $low [expr {$first + $periphery}] $high $index signal input
    incr index
    lassign [lindex [dict get $charge line] 1] low high
    gadsel::pin PCHB metal1 $first [expr {$total - $high}] [expr {$first + $periphery}] [expr {$total - $low}] \
        $index signal input
    incr index
    set column 0
    foreach start $bits {
        set xr [expr {$start + [dict get $leaf rbl]}]
        gadsel::pin RBL$column metal2 [expr {$xr - $m2w}] 0 [expr {$xr + $m2w}] $bottom $index signal output
        incr index
        incr column
    }

    # Rails of the rows, labelled piece by piece, since the tile leaves
    # them to the level above to join
    set supply {VDD 0 VSS 1}
    for {set edge 0} {$edge <= $all} {incr edge} {
        set net [expr {$edge % 2 ? "VSS" : "VDD"}]
        set y [expr {$bottom + $edge * $height}]
        set use [expr {$net eq "VDD" ? "power" : "ground"}]
        gadsel::pin $net metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] [expr {$index + [dict get $supply $net]}] $use
    }
    gadsel::pin VSS metal1 $first 0 $last $rail [expr {$index + 1}] ground
    gadsel::pin VSS metal1 $first [expr {$total - $rail}] $last $total [expr {$index + 1}] ground
    gadsel::pin VSS metal1 {*}[lindex [dict values [dict get $guard segments]] 0] [expr {$index + 1}] ground

    lassign [dict get $guard outer] x1 y1 x2 y2
    gadsel::outline $x1 $y1 $x2 $y2
    magic::property LEFclass BLOCK

    # The driver and precharge rows are rows of the tap rule too
    set bands [list [list 0.000 [gadsel::snap $bottom]]]
    for {set row 0} {$row < $all} {incr row} {
        lappend bands [list [gadsel::snap [expr {$bottom + $row * $height}]] [gadsel::snap [expr {$bottom + ($row + 1) * $height}]]]
    }
    lappend bands [list [gadsel::snap $above] [gadsel::snap $total]]
    return [dict create width [gadsel::snap [expr {$x2 - $x1}]] height [gadsel::snap [expr {$y2 - $y1}]] \
        rows $bands tap_limit [dict get $plan tap_limit] tap_reason [dict get $plan tap_reason] \
        guard [list 0 0 [gadsel::snap $width] [gadsel::snap $total]]]
}

# An instance of cell with its lower edge at y; flip mirrors it about its
# own middle, so that its top edge lies at y + height, and mirror turns it
# left for right, so that its right edge lies at x.
proc gadsel::place {cell instance x y height flip {mirror 0} {width 0}} {
    set grid [gadsel::rule grid]
    set ux [expr {round(($mirror ? $x + $width : $x) / $grid)}]
    set uy [expr {round(($flip ? $y + $height : $y) / $grid)}]
    set orientation [lindex {{} v h 180} [expr {$flip + 2 * $mirror}]]
    magic::getcell $cell {*}$orientation child 0 0 parent $ux $uy
    magic::identify $instance
    magic::select clear
}
