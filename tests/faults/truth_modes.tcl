# ----------------------------------------------------------------------------
# truth_modes.tcl  Writes the twenty truth fault patches
# ----------------------------------------------------------------------------
# Run from the project root as tclsh tests/faults/truth_modes.tcl [FOLDER].
# Each patch inverts one entry of the mode map's table. tests/truth.test
# writes them again into a temporary folder and compares them with the
# committed ones.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib modes.tcl]

namespace eval truth_modes {
    variable map [file join $root lib modes.tcl]
}

proc truth_modes::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The map's text with the entry of line in mode inverted
proc truth_modes::inverted {text line mode} {
    set columns {}
    set done 0
    set result {}
    foreach row [split $text \n] {
        set words [regexp -inline -all {\S+} $row]
        if {[lindex $words 0] eq "line" && [lrange $words 1 end] eq $gadsel::modes::modes} {
            set columns [lrange $words 1 end]
        } elseif {[llength $columns] && [lindex $words 0] eq $line && [llength $words] == [llength $columns] + 1} {
            set position [lsearch -exact $columns $mode]
            # Column start of each level, so that the alignment stays
            set starts [lmap range [regexp -all -inline -indices {\S+} $row] { lindex $range 0 }]
            set at [lindex $starts $position+1]
            set level [string index $row $at]
            if {$level ni {0 1}} { error "truth_modes: $line in $mode is '$level'" }
            set row [string replace $row $at $at [expr {!$level}]]
            incr done
        }
        lappend result $row
    }
    if {$done != 1} { error "truth_modes: found $done entries of $line in $mode" }
    join $result \n
}

proc truth_modes::patch {line mode folder} {
    variable map
    set name truth_[string tolower $line]_$mode
    set original [slurp $map]
    set scratch [file join $folder $name.tcl]
    set handle [open $scratch w]
    puts -nonewline $handle [inverted $original $line $mode]
    close $handle
    # diff exits 1 when the files differ, which they must
    if {![catch {exec diff -u --label a/lib/modes.tcl --label b/lib/modes.tcl $map $scratch} body]} {
        error "truth_modes: inverting $line in $mode changed nothing"
    }
    set body [string trimright [regsub {\nchild process exited abnormally$} $body {}] \n]
    file delete $scratch
    set level [gadsel::modes::level $mode $line]
    set text "Deliberate test bug: do not apply to the product.
This patch inverts the level of $line in $mode in the mode map, from $level to [expr {!$level}].
It is planted by the fault $name, which expects the truth_table row to fail.
Written by tests/faults/truth_modes.tcl.

$body
"
    set handle [open [file join $folder $name.patch] w]
    puts -nonewline $handle $text
    close $handle
    return $name
}

proc truth_modes::main {folder} {
    file mkdir $folder
    foreach line $gadsel::modes::lines {
        foreach mode $gadsel::modes::modes {
            puts [patch $line $mode $folder]
        }
    }
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return

set folder [file join $root tests faults]
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh tests/faults/truth_modes.tcl [FOLDER]"
    exit 2
}
if {[catch {truth_modes::main $folder} message]} {
    puts stderr $message
    exit 1
}
