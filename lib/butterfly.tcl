# ----------------------------------------------------------------------------
# butterfly.tcl  Hold curves, butterfly lobes and the retention bisection
# ----------------------------------------------------------------------------
# Voltages in V. A curve is a list of {input output} pairs in sweep order.
# invL is read with QB as input and Q as output, invR with Q as input and
# QB as output, and the butterfly is drawn with Q along x and QB along y.

namespace eval gadsel::butterfly {
    # Separations below this count as a touch of the two curves
    variable touch 1e-9
}

# ----------------------------------------------------------------------------
# Curve files
# ----------------------------------------------------------------------------
# A curve file is what ngspice's wrdata writes with wr_singlescale and
# wr_vecnames: a header of names, then one number a name on every line. The
# curve is read from the two columns named input and output.

proc gadsel::butterfly::read_curve {path input output} {
    if {![file readable $path]} {
        error "butterfly: no curve file at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set header [lindex $lines 0]
    if {[lsearch -not -regexp $header {^[^0-9.+-]}] >= 0 || ![llength $header]} {
        error "butterfly: $path has no header of names: $header"
    }
    set columns {}
    foreach name [list $input $output] {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "butterfly: $path has no column $name"
        }
        lappend columns $column
    }
    lassign $columns from to

    set curve {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "butterfly: line $number of $path holds [llength $line] fields, not [llength $header]: $line"
        }
        foreach field $line {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "butterfly: line $number of $path holds $field, which is not a number"
            }
        }
        lappend curve [list [expr {double([lindex $line $from])}] [expr {double([lindex $line $to])}]]
    }
    if {[llength $curve] < 3} {
        error "butterfly: $path holds [llength $curve] points, fewer than 3"
    }
    return $curve
}

# ----------------------------------------------------------------------------
# Rotated frame
# ----------------------------------------------------------------------------
# Along a line of slope 1, c = x - y is fixed and t = x + y runs. A falling
# curve meets each such line once, so in (c, t) it is a function of c. Two
# points of the curves with the same c differ in x and in y by the same
# amount, which is the side of the largest square with those two corners.

proc gadsel::butterfly::rotated {points name} {
    set frame {}
    foreach point $points {
        lassign $point x y
        lappend frame [list [expr {$x - $y}] [expr {$x + $y}]]
    }
    set frame [lsort -real -index 0 $frame]
    for {set index 1} {$index < [llength $frame]} {incr index} {
        if {[lindex $frame $index 0] == [lindex $frame $index-1 0]} {
            error "butterfly: $name rises with a slope of 1 or more, so it is no inverter curve"
        }
    }
    return $frame
}

# Linear interpolation of t at c on a frame sorted by c
proc gadsel::butterfly::at {frame c} {
    set low 0
    set high [expr {[llength $frame] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $frame $middle 0] <= $c} { set low $middle } else { set high $middle }
    }
    lassign [lindex $frame $low] c0 t0
    lassign [lindex $frame $high] c1 t1
    if {$c1 == $c0} { return $t0 }
    return [expr {$t0 + ($t1 - $t0) * ($c - $c0) / ($c1 - $c0)}]
}

# ----------------------------------------------------------------------------
# Lobes
# ----------------------------------------------------------------------------
# Returns a dict: crossings (their c values in V), snm0 and snm1 (V), snm
# (the smaller). The separation is xR - xL on the side of the stored 0 and
# xL - xR on the side of the stored 1, so a lobe with the curves the wrong
# way round scores 0 and not its absolute size.
#
# With fewer than three crossings both lobes are 0. An odd count of three or
# more is split at its middle crossing, and each lobe is the largest
# separation between the middle crossing and the outermost one on its side.
# With five crossings that is the square next to the stored state, bounded
# by the nearer unstable crossing. An even count of three or more leaves no
# middle and is an error. A touch with the same sign on both sides is not a
# crossing; a touch at an end of the common range is.

proc gadsel::butterfly::lobes {left right} {
    variable touch

    set pointsL [lmap point $left  { list [lindex $point 1] [lindex $point 0] }]
    set pointsR [lmap point $right { list [lindex $point 0] [lindex $point 1] }]
    set frameL [rotated $pointsL invL]
    set frameR [rotated $pointsR invR]

    # Common range and grid
    set low  [expr {max([lindex $frameL 0 0], [lindex $frameR 0 0])}]
    set high [expr {min([lindex $frameL end 0], [lindex $frameR end 0])}]
    if {$low >= $high} {
        error "butterfly: the two curves share no range of x - y"
    }
    set grid [list $low $high]
    foreach point [concat $frameL $frameR] {
        set c [lindex $point 0]
        if {$c > $low && $c < $high} { lappend grid $c }
    }
    set grid [lsort -real -unique $grid]

    set separations {}
    foreach c $grid {
        lappend separations [list $c [expr {([at $frameR $c] - [at $frameL $c]) / 2.0}]]
    }

    # Crossings
    set crossings {}
    set before 0
    set run {}
    set previous {}
    foreach point $separations {
        lassign $point c separation
        set sign [expr {abs($separation) < $touch ? 0 : ($separation > 0 ? 1 : -1)}]
        if {$sign == 0} {
            if {$run eq {}} { set run [list $c $c] } else { lset run 1 $c }
        } else {
            if {$run ne {}} {
                if {$before == 0 || $before != $sign} {
                    lappend crossings [expr {([lindex $run 0] + [lindex $run 1]) / 2.0}]
                }
                set run {}
            } elseif {$before != 0 && $before != $sign} {
                lassign $previous c0 s0
                lappend crossings [expr {$c0 + ($c - $c0) * abs($s0) / (abs($s0) + abs($separation))}]
            }
            set before $sign
        }
        set previous $point
    }
    if {$run ne {}} {
        lappend crossings [expr {([lindex $run 0] + [lindex $run 1]) / 2.0}]
    }

    set count [llength $crossings]
    if {$count < 3} {
        return [dict create crossings $crossings snm0 0.0 snm1 0.0 snm 0.0]
    }
    if {$count % 2 == 0} {
        error "butterfly: $count crossings leave no middle crossing to split the lobes at"
    }
    set first  [lindex $crossings 0]
    set middle [lindex $crossings [expr {$count / 2}]]
    set last   [lindex $crossings end]

    set snm0 0.0
    set snm1 0.0
    foreach point $separations {
        lassign $point c separation
        if {$c >= $first && $c <= $middle} { set snm0 [expr {max($snm0, $separation)}] }
        if {$c >= $middle && $c <= $last}  { set snm1 [expr {max($snm1, -$separation)}] }
    }
    return [dict create crossings $crossings snm0 $snm0 snm1 $snm1 snm [expr {min($snm0, $snm1)}]]
}

# ----------------------------------------------------------------------------
# Retention bisection
# ----------------------------------------------------------------------------
# holds is a command prefix called with a supply in mV that returns 1 when
# both lobes are open there. It raises an error with the error code
# {GADSEL UNDECIDED} where the solver cannot tell. The top of the range must
# hold. An undecided supply counts as one that does not hold. The bottom
# lies below any supply that a latch can hold at, so a bottom found to hold
# is the solver's and counts as undecided, as long as the search finds a
# middle that does not hold or that the solver cannot decide. A search in
# which every middle holds as well as the bottom is an error. After an undecided middle the supply
# returned is only an upper bound of the trip. Returns the lowest supply
# decided to hold, within resolution mV above a supply that did not hold or
# was undecided, and leaves the undecided supplies in the list undecided.

namespace eval gadsel::butterfly {
    variable undecided {}
}

proc gadsel::butterfly::decide {holds supply} {
    if {[catch {{*}$holds $supply} result options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {GADSEL UNDECIDED}} {
            return undecided
        }
        return -options $options $result
    }
    return [expr {$result ? "holds" : "lost"}]
}

proc gadsel::butterfly::bisect {holds bottom top resolution} {
    variable undecided
    set undecided {}
    if {![string is integer -strict $bottom] || ![string is integer -strict $top]
            || ![string is integer -strict $resolution] || $resolution < 1 || $bottom >= $top} {
        error "bisect: range $bottom to $top mV by $resolution mV is not a range of whole mV"
    }
    switch -- [decide $holds $top] {
        lost      { error "bisect: the top of the range, $top mV, does not hold" }
        undecided { error "bisect: the solver cannot decide the top of the range, $top mV" }
    }
    set low $bottom
    set held 0
    switch -- [decide $holds $bottom] {
        holds     { set held 1; lappend undecided $bottom }
        undecided { lappend undecided $bottom }
    }
    set lost 0
    while {$top - $bottom > $resolution} {
        set middle [expr {($top + $bottom) / 2}]
        switch -- [decide $holds $middle] {
            holds     { set top $middle }
            lost      { set bottom $middle; incr lost }
            undecided { lappend undecided $middle; set bottom $middle }
        }
    }
    if {$held && !$lost && [llength $undecided] == 1} {
        error "bisect: the bottom of the range, $low mV, holds"
    }
    return $top
}
