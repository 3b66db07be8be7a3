# ----------------------------------------------------------------------------
# cace.test  Retention figure of the CACE evaluation on written curves
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
set argv0 tests
source [file join $gadsel::test::root cace scripts figures.tcl]

# An inverter at supply vdd (V), sampled in 40 steps: steep (gain 5 about
# the middle) or weak (gain 0.1), as rows of "input output"
proc inverter_rows {vdd steep} {
    set rows {}
    for {set index 0} {$index <= 40} {incr index} {
        set input [expr {$vdd * $index / 40.0}]
        if {$steep} {
            set output [expr {min($vdd, max(0.0, $vdd / 2.0 - 5 * ($input - $vdd / 2.0)))}]
        } else {
            set output [expr {0.55 * $vdd - 0.1 * $input}]
        }
        lappend rows [list $input $output]
    }
    return $rows
}

proc write_curve {path header rows} {
    set handle [open $path w]
    puts $handle " $header"
    foreach row $rows { puts $handle " [join $row { }]" }
    close $handle
}

# The files of a drv run from 700 mV down to 25 mV. Steps at or above hold
# are steep; the steps in split have a weak downward sweep of invL.
proc drv_folder {hold {split {}}} {
    set folder [gadsel::test::scratch]
    for {set millivolts 700} {$millivolts >= 25} {incr millivolts -5} {
        set vdd [expr {$millivolts / 1000.0}]
        set steep [expr {$millivolts >= $hold}]
        # a downward sweep is written from the top of its range
        foreach direction {up down} {
            set left [expr {$direction eq "down" && $millivolts in $split ? 0 : $steep}]
            set rows_left [inverter_rows $vdd $left]
            set rows_right [inverter_rows $vdd $steep]
            if {$direction eq "down"} {
                set rows_left [lreverse $rows_left]
                set rows_right [lreverse $rows_right]
            }
            write_curve [file join $folder invL_${millivolts}_$direction.txt] "v(x1.x0.qb) v(x1.x0.q)" $rows_left
            write_curve [file join $folder invR_${millivolts}_$direction.txt] "v(x1.x0.q) v(x1.x0.qb)" $rows_right
        }
    }
    return $folder
}

test cace-drv-trip {the lowest step from which every higher step holds} -body {
    figures::drv [drv_folder 300] 0.7
} -match glob -output "*drv_mv = 300*"

test cace-drv-undecided {an undecided step above the trip ends the holding steps and is named} -body {
    figures::drv [drv_folder 300 320] 0.7
} -match glob -output "*step 320 mV undecided*upper bound*320 mV*drv_mv = 325*"

test cace-drv-undecided-below {an undecided step below the trip leaves the figure} -body {
    figures::drv [drv_folder 300 250] 0.7
} -match glob -output "*drv_mv = 300*"

test cace-drv-bottom-holds {steps that hold down to the bottom fail} -body {
    figures::drv [drv_folder 0] 0.7
} -returnCodes error -result {drv: the bottom step, 25 mV, holds}

test cace-drv-top-lost {a top step that does not hold fails} -body {
    figures::drv [drv_folder 800] 0.7
} -returnCodes error -result {drv: the top step, 700 mV, does not hold}

test cace-drv-missing {a missing curve file fails} -setup {
    set folder [drv_folder 300]
    file delete [file join $folder invR_455_down.txt]
} -body {
    figures::drv $folder 0.7
} -returnCodes error -match glob -result {butterfly: no curve file at *invR_455_down.txt}

cleanupTests
