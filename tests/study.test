# ----------------------------------------------------------------------------
# study.test  Readers and figures of the study scripts
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
set argv0 tests
source [file join $gadsel::test::root studies cell_study study_summary.tcl]
source [file join $gadsel::test::root studies cell_study access_figures.tcl]
source [file join $gadsel::test::root studies write energy_hand.tcl]

proc text_file {name text} {
    set file [file join [gadsel::test::scratch] $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

set header "row,where,value,unit,netlist\n"

# ----------------------------------------------------------------------------
# values.csv and the worst entry
# ----------------------------------------------------------------------------

test values-read {rows are grouped by name} -body {
    study::read_values [text_file values.csv "${header}drv,fs vdd=0.7,400.0,mV,layout\ndrv,sf vdd=0.7,277,mV,layout\n"]
} -result {drv {{{fs vdd=0.7} 400.0} {{sf vdd=0.7} 277}}}

test values-missing {a missing file fails} -body {
    study::read_values /nonexistent/values.csv
} -returnCodes error -match glob -result {study: /nonexistent/values.csv is missing}

test values-header {a file without the header fails} -body {
    study::read_values [text_file values.csv "drv,fs vdd=0.7,400.0,mV,layout\n"]
} -returnCodes error -match glob -result {study: * does not start with the values header}

test values-garbled {a line with a field missing fails} -body {
    study::read_values [text_file values.csv "${header}drv,fs vdd=0.7,400.0\n"]
} -returnCodes error -match glob -result {study: unparsed line 'drv,fs vdd=0.7,400.0'*}

test values-nan {a value that is not a number fails} -body {
    study::read_values [text_file values.csv "${header}drv,fs vdd=0.7,nan,mV,layout\n"]
} -returnCodes error -result {study: value 'nan' of drv is not a number}

set pair {drv {{{fs vdd=0.7} 400} {{sf vdd=0.7} 277}}}
set swapped {drv {{{sf vdd=0.7} 277} {{fs vdd=0.7} 400}}}

test worst-greatest {the greatest entry is picked} -body {
    study::worst $pair drv greatest
} -result {{fs vdd=0.7} 400 2}

test worst-greatest-order {the greatest entry is picked in the other order} -body {
    study::worst $swapped drv greatest
} -result {{fs vdd=0.7} 400 2}

test worst-least {the least entry is picked} -body {
    study::worst $pair drv least
} -result {{sf vdd=0.7} 277 2}

test worst-least-order {the least entry is picked in the other order} -body {
    study::worst $swapped drv least
} -result {{sf vdd=0.7} 277 2}

test worst-no-row {a row without figures fails} -body {
    study::worst $pair hold_snm least
} -returnCodes error -result {study: no figures of hold_snm}

test area-lef {the outline of a LEF macro gives the area} -body {
    study::area [text_file cell.lef "MACRO x\n  SIZE 3.080 BY 3.755 ;\nEND x\n"]
} -result {3.080 3.755 11.5654}

test area-no-size {a LEF without SIZE fails} -body {
    study::area [text_file cell.lef "MACRO x\nEND x\n"]
} -returnCodes error -match glob -result {study: no SIZE in *}

set drawn_clean "PASS  drc          3 of 3 items passed, 5 s\nOPEN  lvs          2 of 3 items passed, 1 s\n        fail gadsel_tap: the schematic holds no device \[open: tool: ...\]\n"

test drawn-clean {a leaf without failures is clean, whatever the tap shows} -body {
    study::drawn [text_file drawn.txt $drawn_clean]
} -result clean

test drawn-dirty {each failure of the leaf is counted} -body {
    study::drawn [text_file drawn.txt "FAIL  drc          2 of 3 items passed, 5 s\n        fail gadsel_bit8t/poly.2: 3 of poly.2\n        fail gadsel_bit8t/li.3: 1 of li.3\nPASS  lvs          3 of 3 items passed\n"]
} -result {2 failures of gadsel_bit8t}

test drawn-other-cells-missing {errors of cells the study does not build leave the leaf clean} -body {
    study::drawn [text_file drawn.txt "ERROR lvs          2 of 8 items passed, 1 s\n        error gadsel_pch: schematic of gadsel_pch: there is no file x\nERROR drc          3 of 8 items passed, 4 s\n        error gadsel_tile: layout of gadsel_tile: there is no file y\n"]
} -result clean

test drawn-leaf-error {an error of the leaf itself counts} -body {
    study::drawn [text_file drawn.txt "ERROR lvs          2 of 8 items passed, 1 s\n        error gadsel_bit8t: schematic of gadsel_bit8t: there is no file x\nPASS  drc          8 of 8 items passed, 4 s\n"]
} -result {1 failures of gadsel_bit8t}

test drawn-no-lvs {output without an lvs line fails} -body {
    study::drawn [text_file drawn.txt "PASS  drc          3 of 3 items passed, 5 s\n"]
} -returnCodes error -match glob -result {study: no lvs line in *}

# ----------------------------------------------------------------------------
# Write pulse
# ----------------------------------------------------------------------------

# A write of 1 at 0.7 V passes with Q at or above 0.42 V and QB at or below
# 0.28 V
set results "result 1n 0.1 0.7\nresult 10n 0.4201 0.2799\nresult 100n 0.7 0.0"

test pulse-shortest {the shortest passing pulse is found, a pass just inside the limit counting} -body {
    access::write_pulse $results 1 0.7 3
} -result 10n

test pulse-just-short {Q 0.1 mV short of the limit fails that pulse} -body {
    access::write_pulse "result 1n 0.1 0.7\nresult 10n 0.4199 0.2799\nresult 100n 0.7 0.0" 1 0.7 3
} -result 100n

test pulse-order {the result lines in another order give the same pulse} -body {
    access::write_pulse "result 100n 0.7 0.0\nresult 1n 0.1 0.7\nresult 10n 0.4201 0.2799" 1 0.7 3
} -result 10n

test pulse-fails-longer {a pass below a longer pulse that fails does not count} -body {
    access::write_pulse "result 1n 0.7 0.0\nresult 10n 0.1 0.7\nresult 100n 0.7 0.0" 1 0.7 3
} -result 100n

test pulse-zero {a write of 0 is judged on the low side} -body {
    access::write_pulse "result 1n 0.7 0.0\nresult 1u 0.0 0.7" 0 0.7 2
} -result 1u

test pulse-none {a list that never writes gives none} -body {
    access::write_pulse "result 1n 0.1 0.7\nresult 1u 0.1 0.7" 1 0.7 2
} -result none

test pulse-count {a missing result fails} -body {
    access::write_pulse "result 1n 0.1 0.7" 1 0.7 2
} -returnCodes error -result {access: 1 of 2 write results}

test pulse-garbled {a value that is not a number fails} -body {
    access::write_pulse "result 1n 0.1 nan" 1 0.7 1
} -returnCodes error -result {access: QB 'nan' is not a number}

test pulse-unit {a width without ns or us fails} -body {
    access::write_pulse "result 1m 0.1 0.7" 1 0.7 1
} -returnCodes error -result {access: pulse width '1m' is not in ns or us}

# ----------------------------------------------------------------------------
# Read swing
# ----------------------------------------------------------------------------

test read-swing {the swing is the read drop less the other drop} -body {
    dict get [access::read_figures "result 0.2 0.03 0.7" "result 0.02 0 0"] read_swing_mv
} -result 180.0

test read-swing-rise {an RBL that rises in the other case adds to the swing} -body {
    dict get [access::read_figures "result 0.2 0.03 0.7" "result -0.025 0 0"] read_swing_mv
} -result 225.0

test read-missing {a case without a result fails} -body {
    access::read_figures "result 0.2 0.03 0.7" ""
} -returnCodes error -result {access: the other case gave no single result line}

test read-garbled {a result that is not a number fails} -body {
    access::read_figures "result 0.2 x 0.7" "result 0.02 0 0"
} -returnCodes error -result {access: read result 'x' is not a number}

# ----------------------------------------------------------------------------
# Access check script
# ----------------------------------------------------------------------------

proc access_run {args} {
    set status [catch {exec -ignorestderr bash [file join $gadsel::test::root studies cell_study access_check.sh] {*}$args 2>@1} output]
    list $status [lindex [split $output \n] 0]
}

test access-missing-netlist {a missing netlist fails} -body {
    access_run /nonexistent/leaf.spice tt 27 0.7 1.8
} -result {1 {access_check: /nonexistent/leaf.spice is missing}}

test access-garbled-supply {a supply that is not a number fails} -body {
    access_run [file join $gadsel::test::root build netlist gadsel_bit8t.spice] tt 27 high 1.8
} -result {1 {access_check: 'high' is not a number}}

proc script_run {script args} {
    set here [pwd]
    cd $gadsel::test::root
    set status [catch {exec -ignorestderr bash [file join studies cell_study $script] {*}$args 2>@1} output]
    cd $here
    list $status [lindex [split $output \n] 0]
}

test study-missing-sizes {a candidate without a sizes file fails} -body {
    script_run cell_study.sh absent /nonexistent/sizes.tcl
} -result {1 {cell_study: no sizes file /nonexistent/sizes.tcl}}

test study-bad-view {a view other than schematic or layout fails} -body {
    script_run cell_study.sh absent lib/sizes.tcl extracted
} -result {1 {cell_study: view must be schematic or layout}}

test study-access-missing {access checks of a candidate that was never built fail} -body {
    script_run study_access.sh nokit_never_built
} -result {1 {study_access: no schematic netlist in build/study/nokit_never_built; run studies/cell_study/cell_study.sh first}}

test summary-missing-wl-low {a candidate folder without the WL-low figures fails} -setup {
    set folder [gadsel::test::scratch]
    set handle [open [file join $folder values-layout.csv] w]
    puts -nonewline $handle "${header}drv,fs vdd=0.7,277,mV,layout\n"
    close $handle
} -body {
    catch {study::main $folder layout} message
    set message
} -match glob -result {study: *wl_low-layout.txt is missing}

# ----------------------------------------------------------------------------
# Hand estimate of the write energy
# ----------------------------------------------------------------------------
# doc/write.rst holds energy_fj of the write bench against it

# 1 fF of wiring, and an nfet of 1 um by 1 um with its gate on the net and
# 1 um2 and 4 um of drain: 8.33 fF of gate, 3 overlaps of 0.245 fF and
# 1.34 fF plus 0.147 fF of junction
test hand-net {wiring and device capacitance of a net add up} -body {
    set path [text_file leaf.spice ".subckt x A B\nC1 A B 1e-15\nX1 A A B B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=1 l=1\n.ends\n"]
    lmap value [hand::capacitance $path A] { format %.3g [expr {$value * 1e15}] }
} -result {1 10.5}

test hand-garbled {a capacitor value that is not a number fails} -body {
    hand::capacitance [text_file leaf.spice ".subckt x A B\nC1 A B big\n.ends\n"] A
} -returnCodes error -match glob -result {hand: capacitor value big*}

cleanupTests
