# ----------------------------------------------------------------------------
# access_figures.tcl  Write pulse and read swing from access check results
# ----------------------------------------------------------------------------

namespace eval access {}

proc access::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "access: $what '$value' is not a number"
    }
    return $value
}

# Pulse widths in ngspice notation, in seconds
proc access::seconds {width} {
    if {![regexp {^([0-9.]+)(n|u)$} $width -> value unit]} {
        error "access: pulse width '$width' is not in ns or us"
    }
    expr {$value * ($unit eq "n" ? 1e-9 : 1e-6)}
}

# A write passed when Q and QB lie on the written side of VDD/2 by a tenth
# of the supply
proc access::written {bit vdd q qb} {
    set sign [expr {$bit ? 1 : -1}]
    expr {$sign * ($q - $vdd / 2.0) >= 0.1 * $vdd && -$sign * ($qb - $vdd / 2.0) >= 0.1 * $vdd}
}

# Shortest pulse above which every pulse of the list writes, or none.
# results: lines "result WIDTH Q QB" in any order of widths.
proc access::write_pulse {results bit vdd count} {
    set rows {}
    foreach line [split [string trim $results] \n] {
        if {[llength $line] != 4 || [lindex $line 0] ne "result"} {
            error "access: unparsed line '$line'"
        }
        lassign $line - width q qb
        lappend rows [list [seconds $width] $width [number $q Q] [number $qb QB]]
    }
    if {[llength $rows] != $count} {
        error "access: [llength $rows] of $count write results"
    }
    set shortest none
    foreach row [lsort -real -decreasing -index 0 $rows] {
        lassign $row - width q qb
        if {![written $bit $vdd $q $qb]} break
        set shortest $width
    }
    return $shortest
}

# Drop of RBL in the read and in the case with every bit inverted, the
# swing, the peak of QB in the read and Q after it.
# results: "result DROP QB_PEAK Q_END" of the read, then of the other case.
proc access::read_figures {read other} {
    set values {}
    foreach text [list $read $other] name {read other} {
        set lines [split [string trim $text] \n]
        if {[llength $lines] != 1 || [llength [lindex $lines 0]] != 4 || [lindex $lines 0 0] ne "result"} {
            error "access: the $name case gave no single result line"
        }
        lappend values {*}[lmap value [lrange [lindex $lines 0] 1 end] { number $value "$name result" }]
    }
    lassign $values drop qb_peak q_end other_drop
    dict create read_drop_mv [format %.1f [expr {1000 * $drop}]] \
        discharge_other_drop_mv [format %.1f [expr {1000 * $other_drop}]] \
        read_swing_mv [format %.1f [expr {1000 * ($drop - $other_drop)}]] \
        read_qb_peak_mv [format %.1f [expr {1000 * $qb_peak}]] \
        read_q_after_mv [format %.1f [expr {1000 * $q_end}]]
}

proc access::results {path} {
    if {![file exists $path]} { error "access: $path is missing" }
    set handle [open $path]
    set lines [lsearch -all -inline -regexp [split [read $handle] \n] {^result }]
    close $handle
    join $lines \n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Result lines of the access_check.sh logs

if {[info exists argv0] && [file tail $argv0] eq "access_figures.tcl"} {
    if {[catch {
        switch -- [lindex $argv 0] {
            write {
                if {[llength $argv] != 5} { error "usage: tclsh studies/cell_study/access_figures.tcl write BIT VDD COUNT LOG" }
                lassign $argv - bit vdd count log
                if {$bit ni {0 1}} { error "access: bit '$bit' is not 0 or 1" }
                puts "write${bit}_pulse = [access::write_pulse [access::results $log] $bit [access::number $vdd VDD] $count]"
            }
            read {
                if {[llength $argv] != 3} { error "usage: tclsh studies/cell_study/access_figures.tcl read READ_LOG OTHER_LOG" }
                lassign $argv - read other
                dict for {key value} [access::read_figures [access::results $read] [access::results $other]] {
                    puts "$key = $value"
                }
            }
            default { error "usage: tclsh studies/cell_study/access_figures.tcl write|read ..." }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
