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
# The built tile with the plan that its tiler wrote: the driver row, two
# dummy rows, four leaf rows, the precharge row, a tap limit of 5.42 um and
# the guard box.

set tile_layout [file join $gadsel::test::root build mag gadsel_tile.mag]
set tile_plan   [file join $gadsel::test::root build layout gadsel_tile.tcl]

# A copy of the built cells with the tap of one row cut from the tile
proc tile_without {instance} {
    set folder [gadsel::test::scratch]
    foreach file [glob [file join $gadsel::test::root build mag *.mag]] { file copy $file $folder }
    set path [file join $folder gadsel_tile.mag]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cut [regsub -line "^use gadsel_tap +$instance\n(timestamp .*\n)?transform .*\nbox .*\n" $text {} text]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    list $cut $path
}

test tile-clean {the tile meets its own tap plan and has one closed ring} -body {
    lassign [rule $tile_layout $tile_plan] status output
    list $status [figure $output tap_violations] [figure $output ring_violations] [findings $output tap] [findings $output ring]
} -result {0 0 0 {} {}}

# x_r2_t4 is the tap strip of tile row 2, which is mirrored and shares its
# n-well with row 1 and its substrate rail with row 3. Row 2 is row 3 of
# the plan, whose row 0 is the driver row.
test tile-tap-deleted {the tile with the tap of a mirrored row deleted fails in that row only} -body {
    lassign [tile_without x_r2_t4] cut path
    lassign [rule $path $tile_plan] status output
    set lines [findings $output tap]
    list $cut $status [llength $lines] [llength [lsearch -all $lines {*in row 3 is *}]] [figure $output ring_violations]
} -result {1 0 6 6 0}

# Hand check. Without its tap strip, row 2 keeps only the n-well taps of
# its row ends. The right row end starts at 16.96 um and its tap at 0.155
# um in it, so at 17.115 um. The left row end is mirrored, so its tap ends
# at 0.760 - 0.155 = 0.605 um. The point of the middle leaf's p diffusion
# farthest from both lies half way, at 8.860 um, which is 8.255 um from
# either tap.
test tile-hand-check {the middle leaf of the row without its strip is 8.255 um from the row end taps, by hand} -body {
    lassign [tile_without x_r2_t4] cut path
    lassign [rule $path $tile_plan] status output
    lsearch -all -inline [findings $output tap] {*p diffusion (7.685,*}
} -result {{tap: p diffusion (7.685, 12.460) to (9.435, 12.880) um in row 3 is 8.255 um from the nearest n-well tap of its row, past 5.420 um}}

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
    lassign [rule $tile_layout $tile_plan] status output
    exec kill $holder
    list [file exists $ready] $status [figure $output tap_violations]
} -result {1 0 0}

cleanupTests
