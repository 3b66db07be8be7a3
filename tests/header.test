# ----------------------------------------------------------------------------
# header.test  Kit header of the study decks
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $gadsel::test::root lib bench.tcl]

set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# lib/header.tcl with PDK_ROOT set to kit; returns {status output}
proc header_run {kit args} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $kit
    set status [catch {exec tclsh [file join $gadsel::test::root lib header.tcl] {*}$args 2>@1} output options]
    set ::env(PDK_ROOT) $saved
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# A PDK_ROOT without the kit's combined library
proc nokit {} {
    set kit [file join [gadsel::test::scratch] nokit]
    file mkdir [file join $kit sky130A libs.tech]
    return $kit
}

# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

test header-tt {the kit's library at tt, the temperature and the bench settings} -body {
    gadsel::bench::header tt 27
} -result [join [list ".lib $library tt" ".temp 27" ".option abstol=1e-15 gmin=1e-16"] \n]

test header-tighten {tighten 10 sets abstol and gmin ten times tighter} -body {
    lindex [split [gadsel::bench::header ss -40 10] \n] end
} -result {.option abstol=1e-16 gmin=1e-17}

test header-solver-source {the option line is the one the benches write} -body {
    expr {[lindex [split [gadsel::bench::header ff 85 10] \n] end] eq [gadsel::bench::options 10]}
} -result 1

test header-mismatch-corner {a mismatch section of the library is a corner too} -body {
    lindex [split [gadsel::bench::header tt_mm 27] \n] 0
} -result ".lib $library tt_mm"

test header-unknown-corner {a corner that the library does not hold fails} -body {
    gadsel::bench::header typical 27
} -returnCodes error -match glob -result "bench: $library has no corner 'typical', only tt, *"

test header-missing-kit {a PDK_ROOT without the combined library fails, naming the file} -setup {
    set saved $::env(PDK_ROOT)
    set kit [nokit]
    set ::env(PDK_ROOT) $kit
} -body {
    gadsel::bench::header tt 27
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {bench: PDK_ROOT is */nokit, which holds no sky130A kit: */nokit/sky130A/libs.tech/combined/sky130.lib.spice is missing}

test header-bad-temperature {a temperature that is not a number fails} -body {
    gadsel::bench::header tt warm
} -returnCodes error -result {bench: temperature 'warm' is not a number}

test header-loose {a tightening below 1 fails} -body {
    gadsel::bench::header tt 27 0.5
} -returnCodes error -result {bench: tighten '0.5' is not a number of 1 or more}

# ----------------------------------------------------------------------------
# Command for shell studies
# ----------------------------------------------------------------------------

test script-tt {lib/header.tcl prints the header of the procedure} -body {
    header_run $::env(PDK_ROOT) tt 27
} -result [list 0 [gadsel::bench::header tt 27]]

test script-tighten {lib/header.tcl passes the tightening on} -body {
    header_run $::env(PDK_ROOT) sf -40 10
} -result [list 0 [gadsel::bench::header sf -40 10]]

test script-unknown-corner {an unknown corner ends with status 1 and the message} -body {
    header_run $::env(PDK_ROOT) typical 27
} -match glob -result "1 {bench: $library has no corner 'typical', only tt, *}"

test script-missing-kit {a PDK_ROOT without the kit ends with status 1, naming the file} -body {
    header_run [nokit] tt 27
} -match glob -result {1 {bench: PDK_ROOT is */nokit, which holds no sky130A kit: */nokit/sky130A/libs.tech/combined/sky130.lib.spice is missing}}

test script-usage {a missing temperature prints the usage} -body {
    header_run $::env(PDK_ROOT) tt
} -result {2 {usage: tclsh lib/header.tcl CORNER TEMPERATURE [TIGHTEN]}}

cleanupTests
