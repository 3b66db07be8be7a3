# ----------------------------------------------------------------------------
# taps.test  Tap distance and guard ring rule
# ----------------------------------------------------------------------------
# The cases of tests/cases/taps are drawn at 200 units to the um, and their
# plans are in plans.tcl beside them.

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set cases [file join $gadsel::test::root tests cases taps]
set plans [file join $cases plans.tcl]

# One run of the rule as the bench starts it; returns {status output}
proc rule {layout plan {environment {}} {rcfile {}}} {
    if {$rcfile eq {}} { set rcfile $gadsel::test::rcfile }
    set saved [array get ::env SIGNOFF_*]
    foreach key [array names ::env SIGNOFF_*] { unset ::env($key) }
    array set ::env $environment
    set here [pwd]
    cd $gadsel::test::root
    set status [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile rules/taps.tcl $layout $plan < /dev/null 2>@1
    } output]
    cd $here
    foreach key [array names ::env SIGNOFF_*] { unset ::env($key) }
    array set ::env $saved
    return [list $status $output]
}

proc drawn_case {name {plan {}}} {
    variable cases
    variable plans
    if {$plan eq {}} { set plan $plans }
    rule [file join $cases taps_$name.mag] $plan
}

proc findings {output prefix} {
    regexp -all -inline -line "^$prefix: .*$" $output
}

proc figure {output name} {
    set found [gadsel::test::figures $output]
    expr {[dict exists $found $name] ? [dict get $found $name] : "none"}
}

# Status and whether any figure was printed, for runs that must fail
proc refused {result} {
    lassign $result status output
    list [expr {$status != 0}] [regexp -line {^\w*violations = } $output] [lindex [findings $output taps] 0]
}

# ----------------------------------------------------------------------------
# Tap distance
# ----------------------------------------------------------------------------

test taps-limit {a diffusion 5.005 um from its tap is past 5 um, one at 4.995 um is not} -body {
    lassign [drawn_case limit] status output
    list $status [figure $output tap_violations] [findings $output tap]
} -result {0 1 {{tap: n diffusion (3.000, 5.000) to (5.505, 6.000) um in row 1 is 5.005 um from the nearest substrate tap of its row, past 5.0 um}}}

# Taps at x 0 to 0.5 um and 20 to 20.5 um in every row. Rows 0 and 3 lie
# nearer the left tap, rows 1 and 2 nearer the right one, and rows 0 and 2
# at 6.5 um are past 6.25 um while rows 1 and 3 at 6.0 um are not. The
# diffusion of row 4 (9 to 11.5 um) straddles the middle of the gap, which
# lies 9.75 um from both taps, while either end is only 8.5 um from its
# nearer tap.
test taps-nearest {the nearest tap counts, on either side, and the point farthest from both} -body {
    lassign [drawn_case nearest] status output
    lmap line [findings $output tap] { regexp -inline {row \d+ is \S+ um} $line }
} -result {{{row 0 is 6.500 um}} {{row 2 is 6.500 um}} {{row 4 is 9.750 um}}}

test taps-wells {each diffusion is measured only against taps of its own well} -body {
    lassign [drawn_case wells] status output
    findings $output tap
} -result {{tap: n diffusion (18.000, 0.500) to (19.000, 1.000) um in row 0 is 18.500 um from the nearest substrate tap of its row, past 5.0 um} {tap: p diffusion (1.000, 2.500) to (2.000, 3.000) um in row 0 is 19.000 um from the nearest n-well tap of its row, past 5.0 um}}

# Row 0 lost its n-well tap. Row 1 shares the n-well across the rail at
# 4 um, and its tap lies 1.5 um to the side of the p diffusion of row 0.
test taps-mirrored {a row whose tap is gone fails though the mirrored row beside it has one} -body {
    lassign [drawn_case mirrored] status output
    list [figure $output tap_violations] [findings $output tap]
} -result {1 {{tap: p diffusion (1.000, 3.000) to (2.000, 3.500) um in row 0, which holds no n-well tap}}}

test taps-no-row {diffusions across a rail or outside every row are violations} -body {
    lassign [drawn_case norow] status output
    list [figure $output tap_violations] [llength [lsearch -all [findings $output tap] {*lies in no row}]]
} -result {2 2}

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
# Every ring case has the guard box at 2 to 8 um, a ring 0.5 um wide on the
# outline at 0 to 10 um, and a row with its own substrate tap inside.

test ring-good {a closed ring of one piece passes} -body {
    lassign [drawn_case ring_good] status output
    list $status [figure $output violations] [findings $output ring]
} -result {0 0 {}}

test ring-open {a ring with one side missing is open} -body {
    lassign [drawn_case ring_open] status output
    list [figure $output ring_violations] [findings $output ring]
} -result {1 {{ring: the ring around (2.000, 2.000) to (8.000, 8.000) um is open, a path leads from the guard box to the outside}}}

test ring-corner {a ring with a gap of 0.2 um at a corner is open} -body {
    lassign [drawn_case ring_corner] status output
    list [figure $output ring_violations] [llength [lsearch -all [findings $output ring] {*is open*}]]
} -result {1 1}

test ring-double {two concentric rings are two pieces} -body {
    lassign [drawn_case ring_double] status output
    list [figure $output ring_violations] [findings $output ring]
} -result {1 {{ring: the ring around (2.000, 2.000) to (8.000, 8.000) um is 2 pieces: (0.000, 0.000) to (10.000, 10.000), (1.000, 1.000) to (9.000, 9.000)}}}

# The two halves meet only at corner points, which block a path but join
# no diffusion.
test ring-touch {a ring of two halves meeting at corners is closed and two pieces} -body {
    lassign [drawn_case ring_touch] status output
    list [figure $output ring_violations] [llength [lsearch -all [findings $output ring] {*2 pieces*}]] [llength [lsearch -all [findings $output ring] {*open*}]]
} -result {1 1 0}

test ring-missing {a plan with a guard box and no ring around it is a violation} -body {
    lassign [drawn_case ring_missing] status output
    list [figure $output ring_violations] [findings $output ring]
} -result {1 {{ring: no substrate diffusion lies around the guard box (2.000, 2.000) to (8.000, 8.000) um}}}

test ring-no-guard {a plan without a guard box counts the ring as missing} -body {
    lassign [drawn_case limit] status output
    list [figure $output ring_violations] [findings $output ring]
} -result {1 {{ring: the plan names no guard box, so the layout has no guard ring}}}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test fail-layout-missing {a missing layout fails} -body {
    refused [rule [file join $cases taps_none.mag] $plans]
} -match glob -result {1 0 {taps: cannot run: no readable layout at *taps_none.mag}}

test fail-layout-garbled {a layout with a garbled line fails} -body {
    refused [drawn_case garbled]
} -match glob -result {1 0 {taps: cannot run: *line 6 is no line of a Magic layout: 'rect 200 200 400'}}

test fail-layout-cut {a layout cut short fails} -body {
    refused [drawn_case cut]
} -match glob -result {1 0 {*does not end with '<< end >>'*}}

test fail-layout-child {a layout whose child cell is missing fails} -body {
    refused [drawn_case orphan]
} -match glob -result {1 0 {*uses taps_nochild, which is not in*}}

test fail-layout-slanted {a slanted edge on a diffusion fails} -body {
    refused [drawn_case diagonal]
} -match glob -result {1 0 {*non-Manhattan shape on ndiff*}}

test taps-slanted-metal {a slanted edge on a layer that the rule does not read is passed over} -body {
    lassign [drawn_case slant] status output
    list $status [figure $output tap_violations]
} -result {0 0}

test fail-plan-missing {a missing plan fails} -body {
    refused [drawn_case limit [file join $cases none.tcl]]
} -match glob -result {1 0 {taps: cannot run: no readable plan at *none.tcl}}

test fail-plan-rows {a plan without rows fails} -body {
    refused [drawn_case limit [file join $cases norows.tcl]]
} -match glob -result {1 0 {*has no rows}}

test fail-plan-limit {a plan without tap_limit fails} -body {
    refused [drawn_case limit [file join $cases nolimit.tcl]]
} -match glob -result {1 0 {*has no tap_limit}}

test fail-plan-overlap {a plan whose rows overlap fails} -body {
    refused [drawn_case limit [file join $cases overlap.tcl]]
} -match glob -result {1 0 {*rows 0 {0 4} and 1 {3 8}*overlap}}

test fail-plan-garbled {a plan that is not Tcl fails} -body {
    refused [drawn_case limit [file join $cases garbled.tcl]]
} -match glob -result {1 0 {*sets no gadsel::drawn(taps_limit)*}}

test fail-plan-other {a plan of another cell fails} -body {
    refused [drawn_case limit [file join $cases other.tcl]]
} -match glob -result {1 0 {*sets no gadsel::drawn(taps_limit)*}}

test fail-guard-outside {a guard box reaching past the outline fails} -body {
    refused [drawn_case ring_good [file join $cases outside.tcl]]
} -match glob -result {1 0 {*is not inside the outline*}}

test fail-kit {Magic without the sky130A set-up fails} -body {
    refused [rule [file join $cases taps_limit.mag] $plans {} /nokit/sky130A/libs.tech/magic/sky130A.magicrc]
} -match glob -result {1 0 {*not sky130A*}}

test netlist-same {the transistor count of a matching netlist lets the rule run} -body {
    lassign [rule [file join $cases taps_limit.mag] $plans [list SIGNOFF_NETLIST [file join $cases limit.spice]]] status output
    list $status [figure $output violations]
} -result {0 2}

test fail-netlist-other {a netlist with another transistor count fails} -body {
    refused [rule [file join $cases taps_wells.mag] $plans [list SIGNOFF_NETLIST [file join $cases limit.spice]]]
} -match glob -result {1 0 {*holds 0 transistors and the netlist * 2,*}}

test fail-netlist-missing {a netlist named but missing fails} -body {
    refused [rule [file join $cases taps_limit.mag] $plans [list SIGNOFF_NETLIST [file join $cases none.spice]]]
} -match glob -result {1 0 {*no readable netlist*}}

# ----------------------------------------------------------------------------
# gadsel_tile
# ----------------------------------------------------------------------------
# The plan of the lone tile: the driver row, four leaf rows and the
# precharge row, and a limit from its columns. A run of leaf columns
# between two tap strips counts half, and one at the edge of the tile,
# with a strip on one side only, counts whole.

namespace eval :: {
    foreach cell {gadsel_bit8t gadsel_tap gadsel_wdrv gadsel_pch} {
        source [file join $gadsel::test::root build layout $cell.tcl]
    }
}

proc tile_plan {limit reason {folder {}}} {
    set leaf [dict get $::gadsel::drawn(gadsel_bit8t) height]
    set bottom [dict get $::gadsel::drawn(gadsel_wdrv) height]
    set rows [list [list 0 $bottom]]
    for {set row 0} {$row < 4} {incr row} {
        lappend rows [list [expr {$bottom + $row * $leaf}] [expr {$bottom + ($row + 1) * $leaf}]]
    }
    set top [expr {$bottom + 4 * $leaf}]
    lappend rows [list $top [expr {$top + [dict get $::gadsel::drawn(gadsel_pch) height]}]]
    if {$folder eq {}} { set folder [gadsel::test::scratch] }
    set path [file join $folder gadsel_tile.tcl]
    set handle [open $path w]
    puts $handle [list set gadsel::drawn(gadsel_tile) [list rows $rows tap_limit $limit tap_reason $reason]]
    close $handle
    return $path
}

proc lone_limit {columns} {
    set bit [dict get $::gadsel::drawn(gadsel_bit8t) width]
    set strip [dict get $::gadsel::drawn(gadsel_tap) width]
    set runs {0}
    foreach column $columns {
        if {$column eq "tap"} {
            lappend runs 0
        } else {
            lset runs end [expr {[lindex $runs end] + 1}]
        }
    }
    set last [expr {[llength $runs] - 1}]
    set widest 0
    for {set i 0} {$i <= $last} {incr i} {
        set share [expr {$i == 0 || $i == $last ? 1.0 : 0.5}]
        set widest [expr {max($widest, [lindex $runs $i] * $bit * $share)}]
    }
    format %.3f [expr {$widest + $strip}]
}

test tile-limit {the lone tile's limit is its two leaf columns left of the strip and the strip} -body {
    lone_limit {bit bit tap bit}
} -result 6.960

test tile-taps {the current tile meets the limit of its own columns} -body {
    set limit [lone_limit {bit bit tap bit}]
    lassign [rule [file join $gadsel::test::root build mag gadsel_tile.mag] [tile_plan $limit "two leaf columns between the tile edge and its strip"]] status output
    list $status [figure $output tap_violations] [findings $output tap] [figure $output ring_violations]
} -result {0 0 {} 1}

# x_r2_t2 is the tap of the third leaf row, which is mirrored and shares the
# n-well of the row below it.
test tile-tap-deleted {the tile with one tap of a mirrored row deleted fails in that row only} -body {
    set folder [gadsel::test::scratch]
    foreach file [glob [file join $gadsel::test::root build mag *.mag]] { file copy $file $folder }
    set path [file join $folder gadsel_tile.mag]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cut [regsub -line {^use gadsel_tap +x_r2_t2\n(timestamp .*\n)?transform .*\nbox .*\n} $text {} text]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set plan [tile_plan [lone_limit {bit bit tap bit}] "two leaf columns between the tile edge and its strip" $folder]
    lassign [rule $path $plan] status output
    set lines [findings $output tap]
    list $cut $status [llength $lines] [llength [lsearch -all $lines {*in row 3, which holds no*}]]
} -result {1 0 6 6}

# signoff runs the corners of a bench at once, and Magic opens a cell that
# another Magic holds read-only, without making it the edit cell.
test tile-locked {the rule runs while another Magic holds the tile open} -body {
    set folder [gadsel::test::scratch]
    set ready [file join $folder ready]
    set script [file join $folder hold.tcl]
    set handle [open $script w]
    puts $handle [string map [list @MAG@ [file join $gadsel::test::root build mag] @READY@ $ready] {
        magic::path search @MAG@
        magic::load gadsel_tile -silent
        close [open @READY@ w]
        after 30000
        exit 0
    }]
    close $handle
    set holder [exec magic -dnull -noconsole -rcfile $gadsel::test::rcfile $script < /dev/null > /dev/null 2>@1 &]
    for {set wait 0} {$wait < 200 && ![file exists $ready]} {incr wait} { after 100 }
    lassign [rule [file join $gadsel::test::root build mag gadsel_tile.mag] [tile_plan [lone_limit {bit bit tap bit}] "two leaf columns between the tile edge and its strip"]] status output
    exec kill $holder
    list [file exists $ready] $status [figure $output tap_violations]
} -result {1 0 0}

# Hand check. With the limit of an array of tiles, half of three leaf
# columns (4.62 um) and the strip (0.80 um), the lone tile's left column
# has no strip to its left. Its n diffusion starts at x = 27 units (0.135
# um) in gadsel_bit8t.mag, and the substrate tap of gadsel_tap.mag at 39
# units (0.195 um) in the strip placed at 6.160 um, so 6.355 - 0.135 =
# 6.220 um. Its p diffusion starts at 153 units (0.765 um), and the n-well
# tap at the same 6.355 um, so 5.590 um.
test tile-array-limit {the left column of the lone tile is past the limit of an arrayed tile, by hand} -body {
    lassign [rule [file join $gadsel::test::root build mag gadsel_tile.mag] [tile_plan 5.42 "half of three leaf columns and the strip"]] status output
    set lines [findings $output tap]
    set rows [lsort -unique [lmap line $lines { lindex [regexp -inline {row \d+} $line] 0 }]]
    set seen [lsort -unique [lmap line $lines { lrange [regexp -inline {^tap: (.) diffusion \(([0-9.]+),.* is (\S+) um} $line] 1 end }]]
    list [llength $lines] $rows $seen
} -result {8 {{row 1} {row 2} {row 3} {row 4}} {{n 0.135 6.220} {p 0.765 5.590}}}

cleanupTests
