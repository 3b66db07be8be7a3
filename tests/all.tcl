# ----------------------------------------------------------------------------
# all.tcl  Runs the project's tcltest files and counts the results
# ----------------------------------------------------------------------------
# A failure named in tests/misses is a listed miss: it is printed and counted
# as failed, and only failures outside that list end with status 1.

package require tcltest 2.5

set ::gadsel_tests_dir [file dirname [file normalize [info script]]]
set log [file join /tmp gadsel-tests-[pid].out]

::tcltest::configure -testdir $::gadsel_tests_dir -file *.test -singleproc 1 \
    -verbose {body error} -tmpdir [file join /tmp gadsel-tests-[pid]] -outfile $log -errfile $log
file mkdir [::tcltest::configure -tmpdir]
::tcltest::runAllTests
set channel [open $log]
set output [read $channel]
close $channel
file delete $log
puts -nonewline $output

# listed misses
set listed [dict create]
set handle [open [file join $::gadsel_tests_dir misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    dict set listed [lindex $line 0] [string trim [join [lrange $line 1 end]]]
}
close $handle

set failed [lsort -unique [lmap {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set name}]]
# runAllTests resets its counters, so the totals are read from its summary
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped count]} {
    puts "no tcltest summary was printed"
    puts "0 passed, 1 failed"
    exit 1
}
set unlisted {}
foreach name $failed {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
    } else {
        lappend unlisted $name
    }
}
dict for {name reason} $listed {
    if {$name ni $failed} { puts "listed miss that passed this run, or did not run: $name" }
}
if {[llength $unlisted]} { puts "failures not on the list of misses: [join $unlisted {, }]" }
if {$skipped} { puts "skipped: $skipped" }
file delete -force [::tcltest::configure -tmpdir] [file join /tmp gadsel-scratch-[pid]]
puts "$passed passed, $count failed"
exit [expr {[llength $unlisted] || $skipped || $total == 0}]
