# ----------------------------------------------------------------------------
# write.test  Write bench: searches, judging, results and runs
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
set argv0 tests
source [file join $gadsel::test::root benches write.tcl]

set leaf [file join $gadsel::test::root build netlist gadsel_bit8t.spice]
set header [gadsel::test::header header_tt.spice]

# A cell whose writes succeed up to a trip offset, in mV
proc trip {limit offset} { expr {$offset <= $limit} }

proc result_file {text} {
    set path [file join [gadsel::test::scratch] write.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set names {time q qb p_vdd p_vddh p_wbl}
set good "time v(q) v(qb) p_vdd p_vddh p_wbl\n0 0 0.7 0 0 0\n1e-9 0.1 0.6 1e-6 0 0\n2e-9 0.7 0 1e-6 0 0\n"

# ----------------------------------------------------------------------------
# Margin search
# ----------------------------------------------------------------------------

test margin-trip {the search finds a known trip to 1 mV} -body {
    list [write::margin {trip 437} 700] [write::margin {trip 0} 700] [write::margin {trip 699} 700] [write::margin {trip 1} 1800]
} -result {437 0 699 1}

test margin-far-end-writes {a range whose far end still writes fails} -body {
    write::margin {trip 700} 700
} -returnCodes error -result {write: an offset of the full supply, 700 mV, still writes}

test margin-past-rail {a cell that does not write at the rail gets a negative margin} -body {
    list [write::margin {trip -123} 700] [write::margin {trip -1} 700] [write::margin {trip -350} 700]
} -result {-123 -1 -350}

test margin-nowhere {a cell that writes nowhere gets minus half the supply} -body {
    list [write::margin {trip -351} 700] [write::margin {trip -1000} 1800]
} -result {-350 -900}

test margin-no-range {a supply below 2 mV is no range} -body {
    write::margin {trip 0} 1
} -returnCodes error -match glob -result {write: a supply of 1 mV is no range*}

# ----------------------------------------------------------------------------
# Shortest pulse
# ----------------------------------------------------------------------------

proc needs {shortest pulse} { expr {$pulse >= $shortest} }

test shortest-known {the shortest pulse is found within the resolution, from above} -body {
    lassign [write::shortest {needs 8e-6} 1e-11 1e-3 0.05] found bound
    list [expr {$found >= 8e-6 && $found < 8e-6 * 1.05}] $bound
} -result {1 0}

test shortest-longest-fails {a longest pulse that does not write fails} -body {
    write::shortest {needs 2e-3} 1e-11 1e-3 0.05
} -returnCodes error -match glob -result {write: even a pulse of 1e-3 s does not write}

test shortest-bound {a shortest pulse that writes is returned as an upper bound} -body {
    write::shortest {needs 0} 1e-11 1e-3 0.05
} -result {1e-11 1}

test shortest-garbled-range {a range that runs backwards is refused} -body {
    write::shortest {needs 1e-6} 1e-3 1e-11 0.05
} -returnCodes error -match glob -result {write: no pulse range*}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------
# At 0.7 V a written 1 needs Q at 0.42 V or more and QB at 0.28 V or less.

test judge-written {a write that lands and holds passes, in both directions} -body {
    list [write::judge 1 0.7 {0 0.7} {0.69 0.01} {0.7 0}] [write::judge 0 0.7 {0.7 0} {0.01 0.69} {0 0.7}]
} -result {1 1}

test judge-just-inside {levels just inside the tenth of the supply pass} -body {
    write::judge 1 0.7 {0 0.7} {0.4201 0.2799} {0.4201 0.2799}
} -result 1

test judge-just-outside {levels just outside the tenth of the supply fail, Q or QB} -body {
    list [write::judge 1 0.7 {0 0.7} {0.4199 0.2} {0.7 0}] [write::judge 1 0.7 {0 0.7} {0.6 0.2801} {0.7 0}] \
        [write::judge 0 0.7 {0.7 0} {0.2801 0.6} {0 0.7}] [write::judge 0 0.7 {0.7 0} {0.1 0.4199} {0 0.7}]
} -result {0 0 0 0}

test judge-lost-later {a cell that lands but falls back before the end fails} -body {
    list [write::judge 1 0.7 {0 0.7} {0.6 0.1} {0.5 0.25}] [write::judge 1 0.7 {0 0.7} {0.6 0.1} {0.3 0.5}]
} -result {0 0}

test judge-start-value {a write judged from a Q that never left the written value fails} -body {
    write::judge 1 0.7 {0.7 0} {0.7 0} {0.7 0}
} -returnCodes error -match glob -result {write: before the write of 1 the cell did not hold 0*}

test judge-start-midway {a cell halfway between the bits before the write fails} -body {
    write::judge 0 0.7 {0.35 0.35} {0 0.7} {0 0.7}
} -returnCodes error -match glob -result {write: before the write of 0 the cell did not hold 1*}

test judge-garbled {a level that is not a number fails} -body {
    write::judge 1 0.7 {0 0.7} {nan 0} {0.7 0}
} -returnCodes error -match glob -result {write: level nan*}

# ----------------------------------------------------------------------------
# Write order
# ----------------------------------------------------------------------------

# Time of the first point from index on where a PWL reaches value
proc edge_of {points value from} {
    foreach {t v} [lrange $points $from end] {
        if {abs($v - $value) < 1e-9} { return $t }
    }
    return {}
}

test plan-order {WL falls before WBL settles and WWL rises, WWL falls before WL rises and WBL returns} -body {
    set entry [write::timing 0.7]
    lassign [write::plan 1 0.6 0.7 1.62 $entry] wl wwl wbl times
    # the second write: points from the fourth pair of WL and WWL on
    set wl_fall   [edge_of $wl 0 10]
    set wl_rise   [edge_of $wl 0.7 14]
    set wbl_set   [edge_of $wbl 0.6 10]
    set wwl_rise  [edge_of $wwl 1.62 10]
    set wwl_fall  [edge_of $wwl 0 14]
    set wbl_back  [edge_of $wbl 0 14]
    lassign $times confirm start judge hold stop
    list [expr {$confirm < $wl_fall && $wl_fall < $wbl_set && $wbl_set < $wwl_rise}] \
        [expr {$wwl_rise < $wwl_fall && $wwl_fall < $wl_rise && $wl_rise < $wbl_back}] \
        [expr {$wbl_back < $judge && $judge < $hold && $hold < $stop}] \
        [expr {abs(($wwl_fall - $wwl_rise) - ([dict get $entry pulse] + [dict get $entry edge])) < 1e-12}]
} -result {1 1 1 1}

test plan-preset {the first write sets the opposite bit at its rail, or past it} -body {
    set entry [write::timing 0.7]
    lassign [write::plan 1 0.7 0.7 1.62 $entry] wl wwl wbl
    lassign [write::plan 0 0.0 0.7 1.62 $entry 0.35] - - past
    list [expr {[lindex $wbl 5] == 0}] [format %.4g [lindex $past 5]]
} -result {1 1.05}

test timing-unknown {a supply without a write timing is refused} -body {
    write::timing 1.2
} -returnCodes error -result {write: no write timing for a supply of 1.2 V}

# ----------------------------------------------------------------------------
# Results and energy
# ----------------------------------------------------------------------------

test result-read {a well-formed file reads back and interpolates} -body {
    set rows [write::read_result [result_file $good] $names]
    list [llength $rows] [format %.6g [write::at $rows 1 1.5e-9]]
} -result {3 0.4}

test result-missing {a missing result file fails} -body {
    write::read_result /nonexistent/write.txt $names
} -returnCodes error -match glob -result {write: no result file at*}

test result-garbled {a value that is not a number fails} -body {
    write::read_result [result_file [string map {0.6 abc} $good]] $names
} -returnCodes error -match glob -result {write: line 3 * holds abc, which is not a number}

test result-short-row {a row with a value missing fails} -body {
    write::read_result [result_file [string map {"0.1 0.6" 0.1} $good]] $names
} -returnCodes error -match glob -result {write: line 3 * holds 5 values, not 6}

test result-columns {a header with other columns fails} -body {
    write::read_result [result_file [string map {" p_wbl" ""} $good]] $names
} -returnCodes error -match glob -result {write: * has the columns*}

test result-backwards {time that runs backwards fails} -body {
    write::read_result [result_file [string map {2e-9 0.5e-9} $good]] $names
} -returnCodes error -match glob -result {write: time runs backwards at line 4*}

test result-empty {a file without enough points fails} -body {
    write::read_result [result_file "time v(q) v(qb) p_vdd p_vddh p_wbl\n"] $names
} -returnCodes error -match glob -result {write: * too few for a transient}

test result-outside {a time outside the transient fails} -body {
    write::at [write::read_result [result_file $good] $names] 1 3e-9
} -returnCodes error -match glob -result {write: time 3e-9 is outside the transient*}

# 1 uW for 1 ns is 1 fJ. A sinking source counts as zero, and the window
# cuts the trapezoids at its ends.
test energy-window {delivered energy over a window, a sink counting zero} -body {
    set rows {{0 0} {1e-9 1e-6} {2e-9 1e-6} {3e-9 -1e-6} {4e-9 -1e-6}}
    lmap window {{1e-9 2e-9} {0 2e-9} {2e-9 4e-9} {1.5e-9 2e-9}} {
        format %.3g [expr {[write::energy $rows 1 {*}$window] * 1e15}]
    }
} -result {1 1.5 0.25 0.5}

# ----------------------------------------------------------------------------
# Runs on the schematic leaf at tt, 27 C
# ----------------------------------------------------------------------------

proc run_write {netlist vdd vddh {arguments {}}} {
    set ::env(SIGNOFF_VDDH) $vddh
    lassign [gadsel::test::bench write.tcl $netlist $::header $vdd $arguments] status output
    unset ::env(SIGNOFF_VDDH)
    list $status [gadsel::test::figures $output] $output
}

test run-tt {the bench prints both margins and the energies at 0.7 V} -body {
    lassign [run_write $leaf 0.7 1.8] status figures output
    list $status [lsort [dict keys $figures]] \
        [expr {[dict get $figures margin0_mv] > 100 && [dict get $figures margin0_mv] < 700}] \
        [expr {[dict get $figures margin1_mv] > 100 && [dict get $figures margin1_mv] < 700}] \
        [expr {abs([dict get $figures energy_fj] - ([dict get $figures energy0_fj] + [dict get $figures energy1_fj]) / 2) < 0.01 * [dict get $figures energy_fj]}]
} -result {0 {energy0_fj energy1_fj energy_fj margin0_mv margin1_mv} 1 1 1}

test run-no-vddh {a run without SIGNOFF_VDDH fails} -body {
    lindex [gadsel::test::bench write.tcl $leaf $::header 0.7] 0
} -result 1

test run-missing-netlist {a missing netlist fails the run} -body {
    lindex [run_write [file join [gadsel::test::scratch] none.spice] 0.7 1.8] 0
} -result 1

# M4 fed through a large resistor from WBL: a write of 0 at the datasheet
# pulse cannot pull Q down against M1, while the longer pulse of the write
# that sets a 0 first still does, or, at the largest resistor, does not.
proc slow_m4 {resistance} {
    set handle [open $::leaf]
    set text [read $handle]
    close $handle
    if {![regsub -line -nocase {^(XM4\s+)WBL\s} $text {\1wbl_far } text]} {
        error "no M4 on WBL in $::leaf"
    }
    set path [file join [gadsel::test::scratch] slow.spice]
    set handle [open $path w]
    puts $handle $text
    close $handle
    gadsel::test::netlist_with $path "Rseries wbl_far WBL $resistance"
}

test run-past-rail {a cell that writes 0 only past the rail prints a negative margin} -body {
    lassign [run_write [slow_m4 30Meg] 0.7 1.8] status figures output
    list $status [expr {[dict get $figures margin0_mv] < 0 && [dict get $figures margin0_mv] > -350}] \
        [expr {[dict get $figures margin1_mv] > 100}]
} -result {0 1 1}

test run-writes-nowhere {a cell that writes 0 nowhere prints minus half the supply and is set past the rail} -body {
    lassign [run_write [slow_m4 100Meg] 0.7 1.8] status figures output
    list $status [dict get $figures margin0_mv] [expr {[dict get $figures margin1_mv] > 100}] \
        [string match {*set with WBL 0.35 V past the rail*} $output]
} -result {0 -350 1 1}

test run-cannot-set {a cell that cannot be set to the opposite bit fails the run} -body {
    lassign [run_write [slow_m4 300Meg] 0.7 1.8] status figures output
    list $status [string match {*before the write of 1 the cell did not hold 0*} $output]
} -result {1 1}

cleanupTests
