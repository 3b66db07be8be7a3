# ----------------------------------------------------------------------------
# taps.tcl  Tap distance and guard ring rule on a saved layout
# ----------------------------------------------------------------------------
# Run from the project root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       rules/taps.tcl [LAYOUT.mag [PLAN.tcl]] < /dev/null
# Magic passes the words after the script on in argv without reading them.
# Every failure to run ends with status 1 and never prints the figures.

namespace eval gadsel::taps {
    variable layout build/mag/gadsel_tile.mag
    variable plan   build/layout/gadsel_tile.tcl

    # Layer names as Magic saves them
    variable ndiff {ndiff ndiffc mvndiff mvndiffc nmos nmoslvt nnmos mvnmos mvnnmos scnmos npd npass mvnmosesd}
    variable pdiff {pdiff pdiffc mvpdiff mvpdiffc pmos pmoslvt pmosmvt pmoshvt mvpmos scpmos scpmoshvt ppu mvpmosesd}
    variable ptap  {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable ntap  {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable gates {nmos nmoslvt nnmos mvnmos mvnnmos scnmos npd npass mvnmosesd
                    pmos pmoslvt pmosmvt pmoshvt mvpmos scpmos scpmoshvt ppu mvpmosesd}

    # Lines of a saved .mag
    variable grammar {
        {^magic$}
        {^tech \S+$}
        {^magscale \d+ \d+$}
        {^timestamp -?\d+$}
        {^<< [\w ]+ >>$}
        {^rect -?\d+ -?\d+ -?\d+ -?\d+$}
        {^tri -?\d+ -?\d+ -?\d+ -?\d+ \S+$}
        {^use +\S+ +\S+( +\S+)?$}
        {^array -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$}
        {^transform -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$}
        {^box -?\d+ -?\d+ -?\d+ -?\d+$}
        {^[rf]label \S+ .*$}
        {^port \d+ .*$}
        {^string \S+ .*$}
        {^parameters \S+.*$}
        {^$}
    }
}

proc gadsel::taps::fail {message} {
    puts "taps: cannot run: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Every file of the hierarchy is read before Magic loads it, because Magic
# takes a missing or unreadable cell as an empty one and goes on.
proc gadsel::taps::hierarchy {path {seen {}}} {
    variable grammar
    if {![file isfile $path] || ![file readable $path]} {
        error "no readable layout at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic layout: it starts with '[string range [lindex $lines 0] 0 40]'"
    }
    set tech [lsearch -inline -regexp $lines {^tech }]
    if {$tech ne "tech sky130A"} {
        error "$path was saved with '$tech', not the sky130A technology"
    }
    if {[lindex [lsearch -all -inline -not -exact $lines {}] end] ne "<< end >>"} {
        error "$path does not end with '<< end >>', so it is cut short"
    }
    set number 0
    foreach line $lines {
        incr number
        set known 0
        foreach pattern $grammar {
            if {[regexp $pattern $line]} { set known 1; break }
        }
        if {!$known} {
            error "$path line $number is no line of a Magic layout: '[string range $line 0 60]'"
        }
    }

    dict set seen [file normalize $path] 1
    set folder [file dirname $path]
    foreach {- cell - place} [regexp -all -inline -line {^use +(\S+) +\S+( +(\S+))?$} [join $lines \n]] {
        set child [file join $folder $cell.mag]
        if {$place ne {} && ![file exists $child]} {
            set child [file join $folder $place $cell.mag]
        }
        if {![file exists $child]} {
            error "$path uses $cell, which is not in [file normalize $folder]"
        }
        if {![dict exists $seen [file normalize $child]]} {
            set seen [hierarchy $child $seen]
        }
    }
    return $seen
}

# The plan is Tcl as the build writes it, run in a safe interpreter with a
# bound on its commands. It sets gadsel::drawn(CELL) to a dict with these
# keys, lengths in um:
#   rows        {{y_low y_high} ...}, the two rail centre lines of each row
#   tap_limit   largest distance from a diffusion to a tap of its own row
#   tap_reason  how the tiler derived tap_limit
#   guard       {x1 y1 x2 y2}, the box that the guard ring must enclose,
#               absent when the layout has no ring
proc gadsel::taps::plan {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no readable plan at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set child [interp create -safe]
    interp limit $child commands -value 100000
    set status [catch {
        $child eval {namespace eval gadsel {}}
        $child eval $text
        $child eval [list set gadsel::drawn($cell)]
    } plan]
    interp delete $child
    if {$status} {
        error "the plan $path sets no gadsel::drawn($cell): $plan"
    }
    if {[catch {dict size $plan}]} {
        error "the plan of $cell in $path is not a dict"
    }

    foreach key {rows tap_limit tap_reason} {
        if {![dict exists $plan $key]} {
            error "the plan of $cell in $path has no $key"
        }
    }
    set rows [dict get $plan rows]
    if {[catch {llength $rows}] || [llength $rows] == 0} {
        error "the plan of $cell has no rows"
    }
    foreach row $rows {
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]] || ![string is double -strict [lindex $row 1]]
                || [lindex $row 0] >= [lindex $row 1]} {
            error "row '$row' of the plan of $cell is not {y_low y_high} with y_low below y_high"
        }
    }
    for {set i 0} {$i < [llength $rows]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $rows]} {incr j} {
            lassign [lindex $rows $i] low high
            lassign [lindex $rows $j] other_low other_high
            if {$low < $other_high && $other_low < $high} {
                error "rows $i {$low $high} and $j {$other_low $other_high} of the plan of $cell overlap"
            }
        }
    }
    set limit [dict get $plan tap_limit]
    if {![string is double -strict $limit] || $limit <= 0} {
        error "tap_limit '$limit' of the plan of $cell is not a distance above 0 um"
    }
    if {[string trim [dict get $plan tap_reason]] eq {}} {
        error "the plan of $cell gives no tap_reason"
    }
    if {[dict exists $plan guard]} {
        lassign [dict get $plan guard] x1 y1 x2 y2
        if {[llength [dict get $plan guard]] != 4 || ![string is double -strict $x1] || ![string is double -strict $y1]
                || ![string is double -strict $x2] || ![string is double -strict $y2] || $x1 >= $x2 || $y1 >= $y2} {
            error "guard '[dict get $plan guard]' of the plan of $cell is not {x1 y1 x2 y2} of a box"
        }
    }
    return $plan
}

# Magic flattens the cell into a scratch folder, and the saved copy is read
# back as {layer {rectangles}} with the size of its unit in um. Magic saves
# a cell whose coordinates are all even at a coarser scale without a
# magscale line, so the unit is taken from each saved file.
proc gadsel::taps::flatten {layout scratch} {
    variable ndiff
    variable pdiff
    variable ptap
    variable ntap
    set measured [concat $ndiff $pdiff $ptap $ntap]
    set folder [file normalize [file dirname $layout]]
    set cell [file rootname [file tail $layout]]
    set flat gadsel_taps_flat
    # Magic opens a cell that another Magic holds (signoff runs corners at
    # once) read-only and makes it no edit cell, so locking is turned off.
    # Nothing but the scratch copy is written.
    magic::locking disable
    magic::path search $folder
    magic::load $cell -silent
    if {[magic::cellname list self] ne $cell} {
        error "Magic did not load $cell from $folder"
    }
    magic::flatten $flat
    magic::load $flat -silent
    magic::save [file join $scratch $flat]
    set path [file join $scratch $flat.mag]
    if {![file readable $path]} {
        error "Magic wrote no flattened copy of $cell"
    }

    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    # internal unit in um, and internal units per lambda as {a b}
    set internal [magic::cif scale out]
    lassign [magic::tech lambda] a b
    set scale [lsearch -inline -regexp $lines {^magscale }]
    lassign [expr {$scale eq {} ? {- 1 1} : $scale}] - c d
    set unit [expr {round($internal * $b / $a * $c / $d * 1e9) / 1e9}]
    if {$unit <= 0} {
        error "Magic gives no size of its internal unit"
    }

    set layers {}
    set layer {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^tri } $line] && $layer in $measured} {
            error "the flattened $cell holds a non-Manhattan shape on $layer, which the rule does not measure"
        }
    }
    dict unset layers checkpaint
    return [list $layers $unit]
}

# Transistor count of the netlist that signoff extracted from the same
# build, to show that the layout read is the one signoff judges
proc gadsel::taps::devices {netlist} {
    if {![file readable $netlist]} {
        error "no readable netlist at $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    return [llength [regexp -all -inline -line {^[XxMm]\S*\s.*\ssky130_fd_pr__(?:special_)?[np]fet\w*(?:\s|$)} $text]]
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

proc gadsel::taps::gather {layers names} {
    set found {}
    foreach name $names {
        if {[dict exists $layers $name]} { lappend found {*}[dict get $layers $name] }
    }
    return $found
}

# Groups of rectangles joined by an edge or an overlap; a shared corner
# alone does not join them, as in Magic's own connectivity.
proc gadsel::taps::pieces {rectangles} {
    set count [llength $rectangles]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    set sorted [lsort -integer -index 0 $rectangles]

    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx < 0 || $dy < 0 || ($dx == 0 && $dy == 0)} continue
            set a $i
            while {$parent($a) != $a} { set a $parent($a) }
            set b $j
            while {$parent($b) != $b} { set b $parent($b) }
            if {$a != $b} { set parent($b) $a }
        }
    }

    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {$parent($a) != $a} { set a $parent($a) }
        dict lappend groups $a [lindex $sorted $i]
    }
    return [dict values $groups]
}

proc gadsel::taps::bounds {rectangles} {
    lassign [lindex $rectangles 0] x1 y1 x2 y2
    foreach r $rectangles {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Largest distance from a point of [a, b] to the nearest of the merged tap
# spans. The distance is piecewise linear in x, so its maximum lies at an
# end of the interval or halfway across a gap between two spans.
proc gadsel::taps::reach {a b spans} {
    set points [list $a $b]
    foreach left [lrange $spans 0 end-1] right [lrange $spans 1 end] {
        set middle [expr {([lindex $left 1] + [lindex $right 0]) / 2.0}]
        if {$middle > $a && $middle < $b} { lappend points $middle }
    }
    set worst 0
    foreach x $points {
        set near Inf
        foreach span $spans {
            lassign $span t1 t2
            set near [expr {min($near, max($t1 - $x, $x - $t2, 0))}]
        }
        set worst [expr {max($worst, $near)}]
    }
    return $worst
}

# x spans of the taps overlapping [y1, y2], merged
proc gadsel::taps::spans {taps y1 y2} {
    set spans {}
    foreach r [lsort -integer -index 0 $taps] {
        lassign $r x1 ty1 x2 ty2
        if {$ty1 >= $y2 || $ty2 <= $y1} continue
        if {[llength $spans] && $x1 <= [lindex $spans end 1]} {
            lset spans end 1 [expr {max([lindex $spans end 1], $x2)}]
        } else {
            lappend spans [list $x1 $x2]
        }
    }
    return $spans
}

# Rectangle less the open inside of a box
proc gadsel::taps::outside {r box} {
    lassign $r x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    if {$x2 <= $bx1 || $x1 >= $bx2 || $y2 <= $by1 || $y1 >= $by2} { return [list $r] }
    set parts {}
    if {$x1 < $bx1} { lappend parts [list $x1 $y1 $bx1 $y2] }
    if {$x2 > $bx2} { lappend parts [list $bx2 $y1 $x2 $y2] }
    set cx1 [expr {max($x1, $bx1)}]
    set cx2 [expr {min($x2, $bx2)}]
    if {$y1 < $by1} { lappend parts [list $cx1 $y1 $cx2 $by1] }
    if {$y2 > $by2} { lappend parts [list $cx1 $by2 $cx2 $y2] }
    return $parts
}

# Whether a path leads from the centre of the box past the outline without
# touching the ring. The edges of every rectangle cut the plane into cells
# that are either wholly ring or wholly free, and a flood fill runs over
# the free cells, four ways, so that a shared corner of the ring blocks it.
proc gadsel::taps::escapes {ring box outline} {
    lassign $outline ox1 oy1 ox2 oy2
    set xs [list [expr {$ox1 - 1}] [expr {$ox2 + 1}] [lindex $box 0] [lindex $box 2]]
    set ys [list [expr {$oy1 - 1}] [expr {$oy2 + 1}] [lindex $box 1] [lindex $box 3]]
    foreach r $ring {
        lappend xs [lindex $r 0] [lindex $r 2]
        lappend ys [lindex $r 1] [lindex $r 3]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set i 0
    foreach x $xs { set column($x) $i; incr i }
    set j 0
    foreach y $ys { set line($y) $j; incr j }

    foreach r $ring {
        lassign $r x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $line($y1)} {$j < $line($y2)} {incr j} { set taken($i,$j) 1 }
        }
    }

    set cx [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
    set cy [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} { if {[lindex $xs [expr {$i + 1}]] > $cx} break }
    for {set j 0} {$j < $ny} {incr j} { if {[lindex $ys [expr {$j + 1}]] > $cy} break }

    set queue [list [list $i $j]]
    set taken($i,$j) 1
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} { return 1 }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set next [expr {$i + $di}],[expr {$j + $dj}]
            if {![info exists taken($next)]} {
                set taken($next) 1
                lappend queue [list [expr {$i + $di}] [expr {$j + $dj}]]
            }
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

proc gadsel::taps::um {value unit} {
    set value [expr {$value * $unit}]
    return [format [expr {abs($value * 1000 - round($value * 1000)) < 1e-6 ? "%.3f" : "%.4f"}] $value]
}

proc gadsel::taps::where {box unit} {
    lassign $box x1 y1 x2 y2
    return "([um $x1 $unit], [um $y1 $unit]) to ([um $x2 $unit], [um $y2 $unit])"
}

# One finding for each diffusion past the limit or outside every row
proc gadsel::taps::tap_check {layers plan unit} {
    variable ndiff
    variable pdiff
    variable ptap
    variable ntap
    set limit [expr {[dict get $plan tap_limit] / $unit}]
    set rows [lmap row [dict get $plan rows] {lmap y $row {expr {round($y / $unit)}}}]
    set findings {}
    set count 0
    foreach {kind own tap well} [list n $ndiff $ptap substrate p $pdiff $ntap n-well] {
        set taps [gather $layers $tap]
        set sorted [lsort -integer -index 1 [lsort -integer -index 0 [lmap piece [pieces [gather $layers $own]] {list {*}[bounds $piece] $piece}]]]
        foreach entry $sorted {
            incr count
            set piece [lindex $entry 4]
            set box [lrange $entry 0 3]
            lassign $box x1 y1 x2 y2
            set index [lsearch -exact [lmap row $rows {expr {[lindex $row 0] <= $y1 && $y2 <= [lindex $row 1]}}] 1]
            if {$index < 0} {
                lappend findings "tap: $kind diffusion [where $box $unit] um lies in no row"
                continue
            }
            set spans [spans $taps {*}[lindex $rows $index]]
            if {![llength $spans]} {
                lappend findings "tap: $kind diffusion [where $box $unit] um in row $index, which holds no $well tap"
                continue
            }
            set far 0
            foreach r $piece { set far [expr {max($far, [reach [lindex $r 0] [lindex $r 2] $spans])}] }
            if {$far > $limit + 1e-6} {
                lappend findings "tap: $kind diffusion [where $box $unit] um in row $index is [um $far $unit] um from the nearest $well tap of its row, past [dict get $plan tap_limit] um"
            }
        }
    }
    return [list $count $findings]
}

proc gadsel::taps::ring_check {layers plan unit} {
    variable ptap
    if {![dict exists $plan guard]} {
        return [list "ring: the plan names no guard box, so the layout has no guard ring"]
    }
    set box [lmap v [dict get $plan guard] {expr {round($v / $unit)}}]
    set outline [bounds [concat {*}[dict values $layers]]]
    lassign $box bx1 by1 bx2 by2
    lassign $outline ox1 oy1 ox2 oy2
    if {$bx1 < $ox1 || $by1 < $oy1 || $bx2 > $ox2 || $by2 > $oy2} {
        error "the guard box [where $box $unit] um is not inside the outline [where $outline $unit] um"
    }

    set ring {}
    foreach r [gather $layers $ptap] { lappend ring {*}[outside $r $box] }
    if {![llength $ring]} {
        return [list "ring: no substrate diffusion lies around the guard box [where $box $unit] um"]
    }
    set findings {}
    set parts [pieces $ring]
    if {[llength $parts] != 1} {
        lappend findings "ring: the ring around [where $box $unit] um is [llength $parts] pieces: [join [lmap part $parts {where [bounds $part] $unit}] {, }]"
    }
    if {[escapes $ring $box $outline]} {
        lappend findings "ring: the ring around [where $box $unit] um is open, a path leads from the guard box to the outside"
    }
    return $findings
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc gadsel::taps::run {words} {
    variable layout
    variable plan
    variable gates
    if {[llength $words] > 2} {
        error "too many arguments '$words': give LAYOUT.mag and PLAN.tcl"
    }
    if {[llength $words] > 0} { set layout [lindex $words 0] }
    if {[llength $words] > 1} { set plan [lindex $words 1] }

    if {[magic::tech name] ne "sky130A"} {
        error "Magic runs the [magic::tech name] technology, not sky130A: start it with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
    }
    hierarchy $layout
    set cell [file rootname [file tail $layout]]
    set drawn [plan $plan $cell]

    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gadsel-taps-[pid]]
    file mkdir $scratch
    set status [catch {flatten $layout $scratch} flat]
    file delete -force $scratch
    if {$status} { error $flat }
    lassign $flat layers unit

    set devices [llength [pieces [gather $layers $gates]]]
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set extracted [devices $::env(SIGNOFF_NETLIST)]
        if {$extracted != $devices} {
            error "$layout holds $devices transistors and the netlist $::env(SIGNOFF_NETLIST) $extracted, so the layout is not the one that signoff extracted"
        }
    }

    lassign [tap_check $layers $drawn $unit] diffusions tap
    set ring [ring_check $layers $drawn $unit]
    foreach line [concat $tap $ring] { puts $line }
    puts "taps: $diffusions diffusions of $devices transistors in [llength [dict get $drawn rows]] rows, tap limit [dict get $drawn tap_limit] um ([dict get $drawn tap_reason])"
    puts "tap_violations = [llength $tap]"
    puts "ring_violations = [llength $ring]"
    puts "violations = [expr {[llength $tap] + [llength $ring]}]"
}

set gadsel::taps::words [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
if {[catch {gadsel::taps::run $gadsel::taps::words} message]} {
    gadsel::taps::fail $message
}
exit 0
