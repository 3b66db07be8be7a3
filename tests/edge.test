# ----------------------------------------------------------------------------
# edge.test  Row-end strap and guard ring
# ----------------------------------------------------------------------------
# signoff judges their rules and parasitics but refuses their lvs, as
# neither holds a device. These cases stand in for it.

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
namespace eval :: [list source [file join $gadsel::test::root layout rules.tcl]]
namespace eval :: [list source [file join $gadsel::test::root layout arguments.tcl]]
namespace eval :: [list source [file join $gadsel::test::root layout draw.tcl]]
namespace eval :: [list source [file join $gadsel::test::root layout guard.tcl]]
namespace eval :: [list source [file join $gadsel::test::root layout rowend.tcl]]

proc built {cells {sizes {}}} {
    set out [gadsel::test::scratch]
    if {$sizes eq {}} { set sizes [gadsel::test::leaf {}] }
    foreach cell $cells {
        lassign [gadsel::test::build $cell $sizes $out] status output
        if {$status} { return [list $out $output] }
    }
    return [list $out {}]
}

proc drawn {folder cell} {
    namespace eval :: [list source [file join $folder layout $cell.tcl]]
    return $::gadsel::drawn($cell)
}

lassign [built {gadsel_bit8t gadsel_tap gadsel_wdrv gadsel_pch gadsel_wdrv_tap gadsel_pch_tap gadsel_tile
    gadsel_rowend gadsel_guard}] out
set leaf   [drawn $out gadsel_bit8t]
set rowend [drawn $out gadsel_rowend]
set guard  [drawn $out gadsel_guard]

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# Lines of a saved view and its unit in um. A lambda is 10 nm in the kit,
# and magscale divides it.
proc view {path} {
    if {![file readable $path]} { error "view: no layout at $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "magic" || [lsearch -regexp $lines {^tech }] < 0} {
        error "view: $path is not a Magic layout"
    }
    set unit 0.01
    set scale [lsearch -inline -regexp $lines {^magscale }]
    if {$scale ne {}} {
        if {![regexp {^magscale (\d+) (\d+)$} $scale -> numerator denominator] || $numerator == 0 || $denominator == 0} {
            error "view: unread line '$scale' in $path"
        }
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    return [list $lines $unit]
}

# Rectangles of the named layers of a saved view, {x1 y1 x2 y2} in um
proc rects {path layers} {
    lassign [view $path] lines unit
    set found {}
    set section {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {$section ni $layers || $line eq {}} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            error "view: unread line '$line' in $path"
        }
        lappend found [lmap v [list $x1 $y1 $x2 $y2] { format %.3f [expr {$v * $unit}] }]
    }
    return $found
}

# Port labels of a saved view, {name port layer x y} with x and y the
# middle of the label in um
proc ports {path} {
    lassign [view $path] lines unit
    set found {}
    foreach {- layer x1 y1 x2 y2 name port} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport (\d+)} [join $lines \n]] {
        lappend found [list $name $port $layer [format %.3f [expr {($x1 + $x2) * $unit / 2.0}]] [format %.3f [expr {($y1 + $y2) * $unit / 2.0}]]]
    }
    return $found
}

# Spans of y that touch the line x, merged where they meet
proc spans_at {rects x} {
    set spans {}
    foreach r [lsort -real -index 1 $rects] {
        lassign $r x1 y1 x2 y2
        if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6} continue
        if {[llength $spans] && $y1 <= [lindex $spans end 1] + 1e-6} {
            lset spans end 1 [format %.3f [expr {max([lindex $spans end 1], $y2)}]]
        } else {
            lappend spans [list $y1 $y2]
        }
    }
    return $spans
}

# Nodes of a Magic extraction file, names joined by its equiv lines:
# {substrate NODE nwell {NODE ...} net {NAME NODE ...}}
proc nets {ext} {
    if {![file readable $ext]} { error "nets: no extraction file $ext" }
    set handle [open $ext]
    set lines [split [read $handle] \n]
    close $handle

    set substrate {}
    set names {}
    set wells {}
    set pairs {}
    foreach line $lines {
        if {[regexp {^substrate "([^"]+)"} $line -> name]} {
            set substrate $name
            lappend names $name
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"$} $line -> a b]} {
            lappend pairs $a $b
            lappend names $a $b
        } elseif {[string match "node *" $line]} {
            if {![regexp {^node "([^"]+)" (-?\d+) (\S+) -?\d+ -?\d+ \S+((?: \d+)+)$} $line -> name - - areas]} {
                error "nets: unread node line '$line'"
            }
            lappend names $name
            if {[lindex $areas 4] > 0} { lappend wells $name }
        }
    }
    if {$substrate eq {}} { error "nets: $ext names no substrate node" }

    # each name points at the first name of its node
    set root [dict create]
    foreach name $names { dict set root $name $name }
    foreach {a b} $pairs {
        set ra [find $root $a]
        set rb [find $root $b]
        if {$ra ne $rb} { dict set root $rb $ra }
    }
    set net [dict create]
    foreach name [dict keys $root] { dict set net $name [find $root $name] }
    return [dict create substrate [dict get $net $substrate] \
        nwell [lsort -unique [lmap name $wells { dict get $net $name }]] net $net]
}

proc find {root name} {
    while {[dict get $root $name] ne $name} { set name [dict get $root $name] }
    return $name
}

# Flat extraction of a built cell with its labels replaced by probes,
# each {name layer x y} in um. Returns the path of the extraction file.
proc probed {folder cell probes} {
    set dir [gadsel::test::scratch]
    set labels {}
    foreach probe $probes {
        lassign $probe name layer x y
        set u [expr {round($x / 0.005)}]
        set v [expr {round($y / 0.005)}]
        append labels "box values $u $v $u $v\nlabel $name center $layer\n"
    }
    set script [file join $dir probed.tcl]
    set handle [open $script w]
    puts $handle [string map [list @DIR@ $dir @MAG@ [file join $folder mag] @CELL@ $cell @LABELS@ $labels] {
        addpath @MAG@
        load @CELL@ -silent
        units internal
        snap internal
        select top cell
        erase labels
        @LABELS@
        cd @DIR@
        extract path @DIR@
        extract do aliases
        extract all
        quit -noprompt
    }]
    close $handle
    gadsel::test::magic $script
    return [file join $dir $cell.ext]
}

# ----------------------------------------------------------------------------
# Judges
# ----------------------------------------------------------------------------

# Faults of a row end: each row line on one node from its metal1 track end
# to its metal2 pin and on none other's, the n-well on VDD and the
# substrate on VSS. Probes are end_LINE, pin_LINE, rail_VDD and rail_VSS.
proc rowend_faults {found lines} {
    set net [dict get $found net]
    set faults {}
    set probes [list rail_VDD rail_VSS]
    foreach line $lines { lappend probes end_$line pin_$line }
    foreach probe $probes {
        if {![dict exists $net $probe]} { lappend faults "no node carries the probe $probe" }
    }
    if {[llength $faults]} { return $faults }

    set seen [dict create [dict get $net rail_VDD] VDD [dict get $net rail_VSS] VSS]
    foreach line $lines {
        set node [dict get $net end_$line]
        if {[dict get $net pin_$line] ne $node} {
            lappend faults "$line: the metal1 track end and the metal2 pin lie on separate nodes"
        }
        if {[dict exists $seen $node]} {
            lappend faults "$line is shorted to [dict get $seen $node]"
        } else {
            dict set seen $node $line
        }
    }
    if {[dict get $found nwell] ne [list [dict get $net rail_VDD]]} {
        lappend faults "the n-well lies on '[dict get $found nwell]', not on VDD"
    }
    if {[dict get $found substrate] ne [dict get $net rail_VSS]} {
        lappend faults "the substrate lies on [dict get $found substrate], not on VSS"
    }
    return $faults
}

# Faults of a ring of rectangles around a box: nearer to it than the
# clearance, open, or in pieces. An empty list is a pass.
proc ring_faults {rects box clearance} {
    if {![llength $rects]} { return [list "no ring is drawn"] }
    lassign $box bx1 by1 bx2 by2
    set faults {}

    # nearest rectangle to the box
    set nearest {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set dx [expr {max(0.0, $bx1 - $x2, $x1 - $bx2)}]
        set dy [expr {max(0.0, $by1 - $y2, $y1 - $by2)}]
        set distance [expr {hypot($dx, $dy)}]
        if {$nearest eq {} || $distance < [lindex $nearest 0]} { set nearest [list $distance $r] }
    }
    lassign $nearest distance r
    if {$distance < $clearance - 1e-6} {
        lappend faults [format "the ring at {%s} lies %.3f um from the box, less than %.3f um" $r $distance $clearance]
    }

    # open: the box reaches the outside around the ring's cells, corner
    # points counting as gaps
    set xs [lsort -real -unique [concat {*}[lmap r $rects { list [lindex $r 0] [lindex $r 2] }] $bx1 $bx2]]
    set ys [lsort -real -unique [concat {*}[lmap r $rects { list [lindex $r 1] [lindex $r 3] }] $by1 $by2]]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set filled [dict create]
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} { dict set filled $i,$j 1; break }
            }
        }
    }
    set reached [dict create 0,0 1]
    set queue {{0 0}}
    set open 0
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
        if {$x > $bx1 && $x < $bx2 && $y > $by1 && $y < $by2} { set open 1; break }
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} continue
            if {[dict exists $filled $a,$b] || [dict exists $reached $a,$b]} continue
            dict set reached $a,$b 1
            lappend queue [list $a $b]
        }
    }
    if {$open} { lappend faults "the ring is open: the box reaches the outside" }

    # pieces: rectangles that overlap or share an edge are one
    set count [llength $rects]
    for {set n 0} {$n < $count} {incr n} { set piece($n) $n }
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $rects $n] ax1 ay1 ax2 ay2
        for {set m [expr {$n + 1}]} {$m < $count} {incr m} {
            lassign [lindex $rects $m] cx1 cy1 cx2 cy2
            set ox [expr {min($ax2, $cx2) - max($ax1, $cx1)}]
            set oy [expr {min($ay2, $cy2) - max($ay1, $cy1)}]
            if {($ox > 1e-6 && $oy > -1e-6) || ($ox > -1e-6 && $oy > 1e-6)} {
                set old $piece($m)
                set new $piece($n)
                foreach k [array names piece] { if {$piece($k) == $old} { set piece($k) $new } }
            }
        }
    }
    set pieces [llength [lsort -unique [lmap k [array names piece] { set piece($k) }]]]
    if {$pieces > 1} { lappend faults "the ring is in $pieces pieces" }
    return $faults
}

# A guard ring drawn around box by the generator, with only the given
# sides. Returns the folder of its view and drawn dict.
proc guard_case {box sides} {
    set dir [gadsel::test::scratch]
    set script [file join $dir guard.tcl]
    set handle [open $script w]
    puts $handle [string map [list @ROOT@ $gadsel::test::root @DIR@ $dir @BOX@ [list $box] @SIDES@ [list $sides]] {
        cd @ROOT@
        foreach file {layout/rules.tcl layout/arguments.tcl layout/draw.tcl layout/guard.tcl} { source $file }
        set gadsel::guard::sides @SIDES@
        if {[catch {gadsel_guard name guard_case box @BOX@} drawn]} {
            puts "GUARD ERROR: $drawn"
            quit -noprompt
        }
        file mkdir @DIR@/mag @DIR@/layout
        set handle [open @DIR@/layout/guard_case.tcl w]
        puts $handle [list set gadsel::drawn(guard_case) $drawn]
        close $handle
        save @DIR@/mag/guard_case
        quit -noprompt
    }]
    close $handle
    lassign [gadsel::test::magic $script] status output
    if {[regexp -line {^GUARD ERROR: .*$} $output message]} { error $message }
    return $dir
}

set tap_layers  {psubdiff psubdiffcont}
set ring_layers {psubdiff psubdiffcont locali viali metal1}

# ----------------------------------------------------------------------------
# Row end: row template
# ----------------------------------------------------------------------------

test rowend-size {the leaf's height, a whole number of sites wide, narrower than the tap strip} -body {
    set tap [drawn $out gadsel_tap]
    set step [gadsel::rule site.step]
    list [dict get $rowend height] [dict get $leaf height] \
        [expr {abs(round([dict get $rowend width] / $step) * $step - [dict get $rowend width]) < 1e-6}] \
        [dict get $rowend width] [expr {[dict get $rowend width] <= [dict get $tap width]}]
} -result {3.635 3.635 1 0.760 1}

test rowend-well {the n-well starts at the leaf's well height and covers the whole width} -body {
    set wells [rects [file join $out mag gadsel_rowend.mag] nwell]
    list [llength $wells] [lindex $wells 0] [dict get $leaf well]
} -result {1 {0.000 2.475 0.760 3.635} 2.475}

test rowend-inner-edge {metal1 on the inner edge is the two rails and the leaf's three tracks} -body {
    set metal [rects [file join $out mag gadsel_rowend.mag] {metal1 viali via1}]
    set expected [list {-0.120 0.120}]
    foreach line {WL WWL RWL} { lappend expected [lmap y [dict get $leaf tracks $line] { format %.3f $y }] }
    lappend expected {3.515 3.755}
    expr {[spans_at $metal 0] eq $expected ? "same" : "[spans_at $metal 0] against $expected"}
} -result same

test rowend-outer-edge {the rails and tracks also reach the outer edge, so a mirrored end keeps them whole} -body {
    set metal [rects [file join $out mag gadsel_rowend.mag] {metal1 viali via1}]
    expr {[spans_at $metal 0] eq [spans_at $metal [dict get $rowend width]]}
} -result 1

# ----------------------------------------------------------------------------
# Row end: metal2 pins
# ----------------------------------------------------------------------------

test rowend-pins-outer {each metal2 pin runs to the outer edge and keeps a metal1 space from the inner edge} -body {
    set metal2 [rects [file join $out mag gadsel_rowend.mag] {metal2 via1}]
    set found {}
    foreach {line box} [dict get $rowend pins] {
        lassign $box - y1 - y2
        set own {}
        foreach r $metal2 {
            if {[lindex $r 1] >= $y1 - 1e-6 && [lindex $r 3] <= $y2 + 1e-6} { lappend own $r }
        }
        lappend found $line [tcl::mathfunc::min {*}[lmap r $own { lindex $r 0 }]] [tcl::mathfunc::max {*}[lmap r $own { lindex $r 2 }]]
    }
    set found
} -result {WL 0.220 0.760 WWL 0.220 0.760 RWL 0.220 0.760}

test rowend-pins-apart {the metal2 pins, over their vias, lie at least m2.2 apart, also across a shared rail} -body {
    set metal2 [rects [file join $out mag gadsel_rowend.mag] {metal2 via1}]
    set spans [spans_at $metal2 [expr {[dict get $rowend width] - 0.01}]]
    set height [dict get $rowend height]
    set gaps {}
    foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
        lappend gaps [format %.3f [expr {[lindex $b 0] - [lindex $a 1]}]]
    }
    # rows mirrored below and above put the outermost pins face to face
    lappend gaps [format %.3f [expr {2 * [lindex $spans 0 0]}]] [format %.3f [expr {2 * ($height - [lindex $spans end 1])}]]
    list [llength $spans] [expr {[tcl::mathfunc::min {*}$gaps] >= [gadsel::rule m2.space] - 1e-6}] $gaps
} -result {3 1 {1.300 0.140 0.520 2.310}}

# ----------------------------------------------------------------------------
# Row end: extraction
# ----------------------------------------------------------------------------

proc rowend_probes {rowend} {
    set width  [dict get $rowend width]
    set height [dict get $rowend height]
    set probes [list [list rail_VDD metal1 [expr {$width / 2.0}] $height] [list rail_VSS metal1 [expr {$width / 2.0}] 0]]
    foreach line {WL WWL RWL} {
        lassign [dict get $rowend ends $line] x1 y1 x2 y2
        lappend probes [list end_$line metal1 0.01 [expr {($y1 + $y2) / 2.0}]]
        lassign [dict get $rowend pins $line] x1 y1 x2 y2
        lappend probes [list pin_$line metal2 [expr {$x2 - 0.01}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $probes
}

test rowend-nets {each row line one node from its track end to its metal2 pin, the n-well on VDD, the substrate on VSS} -body {
    rowend_faults [nets [probed $out gadsel_rowend [rowend_probes $rowend]]] {WL WWL RWL}
} -result {}

test rowend-nets-open {a track end and a pin on separate nodes are found} -body {
    rowend_faults [nets [file join $gadsel::test::root tests cases edge_open.ext]] {WL WWL RWL}
} -result {{WL: the metal1 track end and the metal2 pin lie on separate nodes}}

test rowend-nets-shorted {two row lines on one node, and wells off their rails, are found} -body {
    rowend_faults [nets [file join $gadsel::test::root tests cases edge_shorted.ext]] {WL WWL RWL}
} -result {{RWL is shorted to WWL} {the n-well lies on 'w_n1', not on VDD} {the substrate lies on end_WL, not on VSS}}

test rowend-nets-missing {a missing extraction file fails} -body {
    nets /nonexistent/none.ext
} -returnCodes error -match glob -result {nets: no extraction file*}

test rowend-nets-garbled {a node line that does not parse fails} -body {
    nets [file join $gadsel::test::root tests cases wells_garbled.ext]
} -returnCodes error -match glob -result {nets: unread node line*}

test rowend-nets-no-substrate {a file without a substrate node fails} -body {
    nets [file join $gadsel::test::root tests cases wells_no_substrate.ext]
} -returnCodes error -match glob -result {nets: *names no substrate node}

test rowend-nets-no-probe {an extraction without the probes fails the judge} -body {
    rowend_faults [nets [file join $gadsel::test::root tests cases wells_untied.ext]] {WL}
} -result {{no node carries the probe rail_VDD} {no node carries the probe rail_VSS} {no node carries the probe end_WL} {no node carries the probe pin_WL}}

# ----------------------------------------------------------------------------
# Row end: arguments
# ----------------------------------------------------------------------------

test rowend-tap-below {a tap of 0.405 um is refused by licon.7} -body {
    lassign [built {gadsel_bit8t gadsel_rowend} [gadsel::test::sizes tap {w 0.405}]] folder output
    list [file exists [file join $folder mag gadsel_rowend.mag]] [string match {*argument w 0.405 um is below 0.41 um (rule licon.7)*} $output]
} -result {0 1}

test rowend-well-above {a well edge at the height is refused} -body {
    gadsel_rowend name gadsel_rowend w 0.41 height 3.635 well 3.635 tracks [dict get $leaf tracks]
} -returnCodes error -result {gadsel_rowend: argument well 3.635 um is not below height 3.635 um}

test rowend-track-missing {tracks without RWL are refused} -body {
    gadsel_rowend name gadsel_rowend w 0.41 height 3.635 well 2.475 tracks [dict remove [dict get $leaf tracks] RWL]
} -returnCodes error -match glob -result {gadsel_rowend: argument tracks has no RWL*}

test rowend-plan-leaf {the plan on the leaf's tracks is what the build drew} -body {
    set plan [gadsel::rowend_plan 0.41 [dict get $leaf height] [dict get $leaf tracks]]
    expr {$plan eq [dict filter $rowend key width tap via pins] ? "same" : $plan}
} -result same

test rowend-via-no-room {a via 5 nm short of room between its neighbours is refused} -body {
    gadsel::rowend_plan 0.41 3.635 {WL {0.26 0.49} WWL {0.66 0.89} RWL {1.055 1.285}}
} -returnCodes error -result {gadsel_rowend: no room for the via of WWL between 0.660 um and 0.915 um, which keep m1.2 and m2.2 to the lines beside it}

test rowend-via-room {a via with just room is drawn, and the next pin keeps m2.2 above it} -body {
    dict get [gadsel::rowend_plan 0.41 3.635 {WL {0.26 0.49} WWL {0.66 0.89} RWL {1.06 1.29}}] pins
} -result {WL {0.220 0.260 0.760 0.520} WWL {0.220 0.660 0.760 0.920} RWL {0.220 1.060 0.760 1.320}}

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

test guard-segments {four sides, each a rectangle that overlaps both neighbours at the corners} -body {
    set segments [dict get $guard segments]
    set overlaps {}
    foreach {a b} {bottom left left top top right right bottom} {
        lassign [dict get $segments $a] ax1 ay1 ax2 ay2
        lassign [dict get $segments $b] bx1 by1 bx2 by2
        lappend overlaps [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
    }
    list [dict keys $segments] $overlaps
} -result {{bottom top left right} {1 1 1 1}}

test guard-box {the ring is drawn around the tile's outline at 0.27 um, the larger of diff/tap.3 and diff/tap.11} -body {
    set tile [drawn $out gadsel_tile]
    list [expr {[dict get $guard box] eq [list 0 0 [dict get $tile width] [dict get $tile height]]}] \
        [dict get $guard clearance] [expr {max([gadsel::rule diff.space], [gadsel::rule nwell.ptap_space])}] \
        [dict get $guard ring] [dict get $guard inner] [dict get $guard outer]
} -result {1 0.270 0.27 0.410 {-0.270 -0.270 10.310 22.325} {-0.680 -0.680 10.720 22.735}}

test guard-ring {tap, li and metal1 form one closed ring at the clearance from the box} -body {
    ring_faults [rects [file join $out mag gadsel_guard.mag] $ring_layers] [dict get $guard box] [dict get $guard clearance]
} -result {}

test guard-tap-ring {the tap diffusion alone is one closed ring} -body {
    ring_faults [rects [file join $out mag gadsel_guard.mag] $tap_layers] [dict get $guard box] [dict get $guard clearance]
} -result {}

test guard-clearance-past {against a box 5 nm larger on every side the ring is 5 nm too near} -body {
    lassign [dict get $guard box] x1 y1 x2 y2
    ring_faults [rects [file join $out mag gadsel_guard.mag] $tap_layers] \
        [list [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]] [dict get $guard clearance]
} -match glob -result {{the ring at * lies 0.265 um from the box, less than 0.270 um}}

test guard-nearest-order {the nearest of two rings too near is named, in either order} -body {
    set box {0 0 1 1}
    set far  {-0.3 -0.3 1.3 -0.2}
    set near {-0.3 1.1 1.3 1.2}
    lmap order [list [list $far $near] [list $near $far]] {
        lindex [ring_faults $order $box 0.27] 0
    }
} -result {{the ring at {-0.3 1.1 1.3 1.2} lies 0.100 um from the box, less than 0.270 um} {the ring at {-0.3 1.1 1.3 1.2} lies 0.100 um from the box, less than 0.270 um}}

test guard-open {a ring drawn without its right side is found open} -body {
    set folder [guard_case {0 0 3 2} {bottom top left}]
    set case [drawn $folder guard_case]
    list [dict keys [dict get $case segments]] \
        [ring_faults [rects [file join $folder mag guard_case.mag] $tap_layers] {0 0 3 2} [dict get $case clearance]]
} -result {{bottom top left} {{the ring is open: the box reaches the outside}}}

test guard-pieces {two sides alone are open and in two pieces} -body {
    set folder [guard_case {0 0 3 2} {bottom top}]
    ring_faults [rects [file join $folder mag guard_case.mag] $tap_layers] {0 0 3 2} 0.27
} -result {{the ring is open: the box reaches the outside} {the ring is in 2 pieces}}

test guard-other-box {a ring around another box keeps the same clearance and width} -body {
    set folder [guard_case {1 2 4 3.5} {bottom top left right}]
    set case [drawn $folder guard_case]
    list [dict get $case inner] [dict get $case outer] \
        [ring_faults [rects [file join $folder mag guard_case.mag] $ring_layers] {1 2 4 3.5} 0.27]
} -result {{0.730 1.730 4.270 3.770} {0.320 1.320 4.680 4.180} {}}

test guard-corner-point {sides meeting only at a corner point leave the ring open} -body {
    ring_faults {{-1 -1 2 -0.5} {1.5 -0.5 2 1.5} {-1 1.5 1.5 2} {-1 -0.5 -0.5 1.5}} {0 0 1 1} 0.27
} -result {{the ring is open: the box reaches the outside}}

test guard-corner-closed {the same sides overlapping at the corner close the ring} -body {
    ring_faults {{-1 -1 2 -0.5} {1.5 -0.5 2 2} {-1 1.5 1.6 2} {-1 -0.5 -0.5 1.5}} {0 0 1 1} 0.27
} -result {}

test guard-strap {the substrate and the metal1 strap of every side are on VSS} -body {
    set probes {}
    dict for {side box} [dict get $guard segments] {
        lassign $box x1 y1 x2 y2
        lappend probes [list strap_$side metal1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set found [nets [probed $out gadsel_guard $probes]]
    set net [dict get $found net]
    list [lsort -unique [lmap side {bottom top left right} { expr {[dict get $net strap_$side] eq [dict get $found substrate]} }]] \
        [dict get $found nwell]
} -result {1 {}}

test guard-port {each side carries a VSS port label on its metal1} -body {
    set found {}
    foreach label [ports [file join $out mag gadsel_guard.mag]] {
        lassign $label name port layer x y
        dict for {side box} [dict get $guard segments] {
            lassign $box x1 y1 x2 y2
            if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} { lappend found [list $side $layer $name $port] }
        }
    }
    lsort -index 0 $found
} -result {{bottom metal1 VSS 1} {left metal1 VSS 1} {right metal1 VSS 1} {top metal1 VSS 1}}

test guard-missing {no layout fails the reader} -body {
    rects /nonexistent/none.mag psubdiff
} -returnCodes error -match glob -result {view: no layout at*}

test guard-garbled {a file that is no Magic layout fails the reader} -body {
    rects [file join $gadsel::test::root tests cases view_garbled.mag] psubdiff
} -returnCodes error -match glob -result {view: * is not a Magic layout}

test guard-empty {no rectangle is no ring} -body {
    ring_faults {} {0 0 1 1} 0.27
} -result {{no ring is drawn}}

# ----------------------------------------------------------------------------
# Guard ring: arguments
# ----------------------------------------------------------------------------

proc guard_arguments {box} {
    gadsel::arguments gadsel_guard [list name gadsel_guard box $box] {name name box box}
}

test guard-box-taken {a box of four numbers on the grid is taken} -body {
    dict get [guard_arguments {0 0 10.04 22.055}] box
} -result {0 0 10.04 22.055}

test guard-box-reversed {x2 left of x1 is refused} -body {
    guard_arguments {4 0 2 3}
} -returnCodes error -result {gadsel_guard: argument box '4 0 2 3' is empty: x2 must lie right of x1 and y2 above y1}

test guard-box-flat {x2 equal to x1 is refused} -body {
    guard_arguments {2 0 2 3}
} -returnCodes error -match glob -result {gadsel_guard: argument box '2 0 2 3' is empty*}

test guard-box-low {y2 below y1 is refused} -body {
    guard_arguments {0 3 2 1}
} -returnCodes error -match glob -result {gadsel_guard: argument box '0 3 2 1' is empty*}

test guard-box-three {three numbers are refused} -body {
    guard_arguments {0 0 2}
} -returnCodes error -result {gadsel_guard: argument box '0 0 2' is not four numbers (a box x1 y1 x2 y2 in um, x2 right of x1 and y2 above y1)}

test guard-box-garbled {a word in place of a number is refused} -body {
    guard_arguments {0 0 two 3}
} -returnCodes error -match glob -result {gadsel_guard: argument box '0 0 two 3' is not four numbers*}

test guard-box-grid {a corner off the 5 nm grid is refused} -body {
    guard_arguments {0 0 2.003 3}
} -returnCodes error -result {gadsel_guard: argument box: 2.003 um is off the 0.005 um grid}

test guard-box-missing {a guard without a box is refused} -body {
    gadsel::arguments gadsel_guard {name gadsel_guard} {name name box box}
} -returnCodes error -match glob -result {gadsel_guard: missing argument box*}

test guard-box-generator {the generator refuses a reversed box before it draws} -body {
    guard_case {4 0 2 3} {bottom top left right}
} -returnCodes error -match glob -result {GUARD ERROR: gadsel_guard: argument box '4 0 2 3' is empty*}

cleanupTests
