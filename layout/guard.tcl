# ----------------------------------------------------------------------------
# guard.tcl  P+ substrate guard ring on VSS around a box
# ----------------------------------------------------------------------------
# Coordinates are those of the box, so that the ring can be placed at the
# origin of the cell whose core it encloses.

namespace eval gadsel::guard {
    variable sides {bottom top left right}
}

# Gap from the box to the ring. The box may hold n-well, diffusion, li and
# metal1 up to its edge, and the ring's diffusion and metal1 reach its
# inner edge.
proc gadsel::guard::clearance {} {
    set least 0.0
    foreach key {nwell.ptap_space diff.space li.space m1.space} {
        set least [expr {max($least, [gadsel::rule $key])}]
    }
    return [gadsel::snap_up $least]
}

# Ring width: a licon column with its tap enclosure on both sides
proc gadsel::guard::width {} {
    return [gadsel::tap_least]
}

# One side of the ring, over its whole length, so that it overlaps both
# neighbouring sides at the corners. Returns its box.
proc gadsel::guard::segment {side outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    switch -- $side {
        bottom { set box [list $ox1 $oy1 $ox2 $iy1] }
        top    { set box [list $ox1 $iy2 $ox2 $oy2] }
        left   { set box [list $ox1 $oy1 $ix1 $oy2] }
        right  { set box [list $ix2 $oy1 $ox2 $oy2] }
        default { error "guard: no side $side (sides are [join $gadsel::guard::sides {, }])" }
    }
    lassign $box x1 y1 x2 y2

    # contact column along the side, its tap enclosure at both ends
    set encl [gadsel::rule licon.tap_encl_dir]
    set half [expr {[gadsel::rule licon.size] / 2.0}]
    set over [gadsel::rule li.encl_dir]
    if {$side in {bottom top}} {
        set yc [expr {($y1 + $y2) / 2.0}]
        set column [list [expr {$x1 + $encl}] [expr {$yc - $half}] [expr {$x2 - $encl}] [expr {$yc + $half}]]
        set li [list [expr {$x1 + $encl - $over}] [expr {$yc - $half}] [expr {$x2 - $encl + $over}] [expr {$yc + $half}]]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        set column [list [expr {$xc - $half}] [expr {$y1 + $encl}] [expr {$xc + $half}] [expr {$y2 - $encl}]]
        set li [list [expr {$xc - $half}] [expr {$y1 + $encl - $over}] [expr {$xc + $half}] [expr {$y2 - $encl + $over}]]
    }

    gadsel::paint psd {*}$box
    gadsel::paint psc {*}$column
    gadsel::paint locali {*}$li
    gadsel::paint mcon {*}$column
    gadsel::paint metal1 {*}$box
    return $box
}

proc gadsel_guard {args} {
    set a [gadsel::arguments gadsel_guard $args {name name box box}]
    dict with a {}
    gadsel::start $name

    set clear [gadsel::guard::clearance]
    set ring  [gadsel::guard::width]
    lassign $box x1 y1 x2 y2
    set inner [lmap v [list [expr {$x1 - $clear}] [expr {$y1 - $clear}] [expr {$x2 + $clear}] [expr {$y2 + $clear}]] { gadsel::snap $v }]
    lassign $inner ix1 iy1 ix2 iy2
    set outer [lmap v [list [expr {$ix1 - $ring}] [expr {$iy1 - $ring}] [expr {$ix2 + $ring}] [expr {$iy2 + $ring}]] { gadsel::snap $v }]

    # sides
    set segments {}
    foreach side $gadsel::guard::sides {
        dict set segments $side [gadsel::guard::segment $side $outer $inner]
    }

    # One VSS label on each side away from the corners, so that the port
    # stays when a side is missing.
    set third [list [expr {($ix2 - $ix1) / 3.0}] [expr {($iy2 - $iy1) / 3.0}]]
    dict for {side segment} $segments {
        lassign $segment sx1 sy1 sx2 sy2
        if {$side in {bottom top}} {
            set sx1 [gadsel::snap [expr {$ix1 + [lindex $third 0]}]]
            set sx2 [gadsel::snap [expr {$ix2 - [lindex $third 0]}]]
        } else {
            set sy1 [gadsel::snap [expr {$iy1 + [lindex $third 1]}]]
            set sy2 [gadsel::snap [expr {$iy2 - [lindex $third 1]}]]
        }
        gadsel::pin VSS metal1 $sx1 $sy1 $sx2 $sy2 1 ground
    }

    gadsel::outline {*}$outer
    magic::property LEFclass BLOCK
    lassign $outer ox1 oy1 ox2 oy2
    return [dict create width [gadsel::snap [expr {$ox2 - $ox1}]] height [gadsel::snap [expr {$oy2 - $oy1}]] \
        box $box clearance $clear ring [gadsel::snap $ring] outer $outer inner $inner segments $segments]
}
