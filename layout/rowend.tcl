# ----------------------------------------------------------------------------
# rowend.tcl  Row-end strap with well ties and metal2 row pins
# ----------------------------------------------------------------------------
# Drawn for the right end of a row, with its inner edge at x = 0. The tiler
# mirrors it at the left end. Height, well edge and tracks come from the
# leaf, as for gadsel_tap.

# Sizes and pin boxes, without painting, so that the refusals come before
# any drawing.
proc gadsel::rowend_plan {w height tracks} {
    set rail     [expr {[gadsel::rule rail.width] / 2.0}]
    set m1_space [gadsel::rule m1.space]
    set m2_space [gadsel::rule m2.space]
    set via_half [expr {[gadsel::rule via1.size] / 2.0}]
    set pad_half [expr {$via_half + [gadsel::rule via1.m1_encl_dir]}]

    # Diffusion keeps half a spacing from the inner edge, as in every row
    # cell. At the outer edge the n-well ends, so the n tie keeps its well
    # enclosure there. The via pads bulge past their track and keep a full
    # metal1 spacing from both edges, clear of any neighbour's metal1.
    set inner [expr {[gadsel::rule diff.space] / 2.0}]
    set outer [expr {max($inner, [gadsel::rule nwell.ntap_encl])}]
    set width [gadsel::sites [expr {max($inner + $w + $outer, 2 * ($m1_space + $pad_half))}]]
    set x0    [gadsel::snap [expr {$inner + ($width - $inner - $w - $outer) / 2.0}]]
    set xv    [gadsel::snap [expr {$width / 2.0}]]

    # Each via sits as near its track's middle as the metal1 lines beside
    # it and the metal2 pin below it allow. Its metal2 pad runs to the
    # outer edge.
    set lines [lsort -real -index 1 [lmap {line span} $tracks { list $line {*}$span }]]
    set spans [concat [list [list [expr {-$rail}] $rail]] [lmap entry $lines { lrange $entry 1 2 }] \
        [list [list [expr {$height - $rail}] [expr {$height + $rail}]]]]
    set pins [dict create]
    set index 1
    set previous {}
    foreach entry $lines {
        lassign $entry line low high
        set floor [expr {[lindex $spans $index-1 1] + $m1_space}]
        if {$previous ne {}} { set floor [expr {max($floor, $previous + $m2_space)}] }
        set ceiling [expr {[lindex $spans $index+1 0] - $m1_space}]
        set yc [gadsel::snap [expr {min(max(($low + $high) / 2.0, $floor + $via_half), $ceiling - $via_half)}]]
        if {$yc - $via_half < $floor - 1e-6 || $yc + $via_half > $ceiling + 1e-6} {
            gadsel::fail gadsel_rowend "no room for the via of $line between [gadsel::snap $floor] um and [gadsel::snap $ceiling] um, which keep $gadsel::rule::name(m1.space) and $gadsel::rule::name(m2.space) to the lines beside it"
        }
        set previous [expr {$yc + $via_half}]
        dict set pins $line [list [gadsel::snap [expr {$xv - $pad_half}]] [gadsel::snap [expr {$yc - $via_half}]] \
            $width [gadsel::snap $previous]]
        incr index
    }
    return [dict create width $width tap [list $x0 [gadsel::snap [expr {$x0 + $w}]]] via $xv pins $pins]
}

proc gadsel_rowend {args} {
    set a [gadsel::arguments gadsel_rowend $args [dict merge {name name} [dict get $gadsel::cells::plain gadsel_tap] {height height well height tracks tracks}]]
    dict with a {}
    if {$well >= $height} {
        gadsel::fail gadsel_rowend "argument well $well um is not below height $height um"
    }
    foreach line {WL WWL RWL} {
        if {![dict exists $tracks $line]} {
            gadsel::fail gadsel_rowend "argument tracks has no $line ([gadsel::describe tracks])"
        }
    }
    set plan [gadsel::rowend_plan $w $height $tracks]
    set width [dict get $plan width]
    set pins  [dict get $plan pins]
    set xv    [dict get $plan via]
    lassign [dict get $plan tap] x0 x1
    set xc    [gadsel::snap [expr {($x0 + $x1) / 2.0}]]
    set rail  [expr {[gadsel::rule rail.width] / 2.0}]
    gadsel::start $name

    # ties
    set p0 [expr {[gadsel::rule diff.space] / 2.0}]
    set p1 [expr {$well - [gadsel::rule nwell.ptap_space]}]
    gadsel::tie p $x0 $x1 $p0 $p1 $xc 0
    set n0 [expr {$well + [gadsel::rule nwell.ntap_encl]}]
    set n1 [expr {$height - [gadsel::rule nwell.ntap_encl]}]
    gadsel::tie n $x0 $x1 $n0 $n1 $xc $height

    # row lines to metal2
    dict for {line span} $tracks {
        lassign $span low high
        gadsel::paint metal1 0 $low $width $high
        lassign [dict get $pins $line] x1 y1 x2 y2
        gadsel::via1 $xv [expr {($y1 + $y2) / 2.0}] x x
        gadsel::paint metal2 $x1 $y1 $x2 $y2
    }

    # wells
    gadsel::paint nwell 0 $well $width $height
    gadsel::paint pwell 0 0 $width $p1

    # The metal1 pin covers the track only up to the via pad, so that the
    # two labels of a line do not overlap.
    set index 1
    set ends [dict create]
    set end [gadsel::snap [expr {[lindex [dict values $pins] 0 0] - [gadsel::rule grid]}]]
    dict for {line span} $tracks {
        lassign $span low high
        gadsel::pin $line metal1 0 $low $end $high $index
        gadsel::pin $line metal2 {*}[dict get $pins $line] $index
        dict set ends $line [list 0 $low $end $high]
        incr index
    }
    gadsel::row_rails $width $height $index
    gadsel::pin VPB nwell 0 [expr {$height - $rail}] $width $height [expr {$index + 2}] power
    gadsel::pin VNB pwell 0 0 $width $rail [expr {$index + 3}] ground

    gadsel::row_cell $width $height
    return [dict merge $plan [dict create height $height well [gadsel::snap $well] ends $ends]]
}
