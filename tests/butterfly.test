# ----------------------------------------------------------------------------
# butterfly.test  Curve files, butterfly lobes and the retention bisection
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $gadsel::test::root lib butterfly.tcl]

# Piecewise-linear inverter through corners {input output ...}, sampled
# from 0 to 1 V in steps of 10 mV
proc inverter {corners} {
    set curve {}
    for {set index 0} {$index <= 100} {incr index} {
        set input [expr {$index / 100.0}]
        set output [lindex $corners end]
        foreach {x0 y0} [lrange $corners 0 end-2] {x1 y1} [lrange $corners 2 end] {
            if {$x0 eq {}} break
            if {$input >= $x0 && $input <= $x1} {
                set output [expr {$y0 + ($y1 - $y0) * ($input - $x0) / ($x1 - $x0)}]
                break
            }
        }
        lappend curve [list $input $output]
    }
    return $curve
}

# Lobes in mV, rounded to 1 uV, with the crossing count
proc lobes {left right} {
    set found [gadsel::butterfly::lobes $left $right]
    list [llength [dict get $found crossings]] \
        {*}[lmap key {snm0 snm1 snm} { format %.3f [expr {1000 * [dict get $found $key]}] }]
}

proc curve_file {text} {
    set path [file join [gadsel::test::scratch] curve.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Lobes
# ----------------------------------------------------------------------------
# Hand calculation for a pair of inverters that fall linearly from 1 V to 0
# between VM - a and VM + a with flat rails: the largest square in each
# lobe runs from (0, VM + a) to (VM - a, 1), so its side is VM - a.

test lobes-symmetric {a 0.4 to 0.6 V ramp gives 400 mV in both lobes} -body {
    set inverter [inverter {0 1 0.4 1 0.6 0 1 0}]
    lobes $inverter $inverter
} -result {3 400.000 400.000 400.000}

test lobes-symmetric-wider {a 0.35 to 0.65 V ramp gives 350 mV} -body {
    set inverter [inverter {0 1 0.35 1 0.65 0 1 0}]
    lobes $inverter $inverter
} -result {3 350.000 350.000 350.000}

test lobes-one-crossing {a gain of one half leaves one crossing and 0 mV} -body {
    set inverter [inverter {0 0.75 1 0.25}]
    lobes $inverter $inverter
} -result {1 0.000 0.000 0.000}

# With a flat step at 0.5 V the loop has three stable points: the corners
# and the middle. By hand the crossings are at x - y = -1, -1/3, 0, 1/3 and
# 1, and the square next to each stored state runs from (0, 0.7) to
# (0.3, 1), bounded by the unstable crossing at (1/3, 2/3).
test lobes-five-crossings {five crossings: each lobe is the square next to its stored state} -body {
    set inverter [inverter {0 1 0.3 1 0.35 0.5 0.65 0.5 0.7 0 1 0}]
    lobes $inverter $inverter
} -result {5 300.000 300.000 300.000}

# invL switching at 0.4 V and invR at 0.6 V: by hand the stored-0 lobe is
# 500 mV and the stored-1 lobe 300 mV. Given the other way round the lobes
# trade places and the smaller is the same.
test lobes-lopsided-order {a lopsided butterfly gives the same smaller lobe in both orders} -body {
    set early [inverter {0 1 0.3 1 0.5 0 1 0}]
    set late  [inverter {0 1 0.5 1 0.7 0 1 0}]
    list [lobes $early $late] [lobes $late $early]
} -result {{3 500.000 300.000 300.000} {3 300.000 500.000 300.000}}

test lobes-just-open {a lobe of 1 mV is still a lobe} -body {
    # ramp 0.499 to 0.501 V on one side only
    set sharp [inverter {0 1 0.3 1 0.5 0 1 0}]
    set soft  [inverter {0 1 0.299 1 0.501 0 1 0}]
    lindex [lobes $sharp $soft] 0
} -result 3

test lobes-rising {a rising curve is refused} -body {
    set rising [inverter {0 0 1 1}]
    gadsel::butterfly::lobes $rising [inverter {0 1 0.4 1 0.6 0 1 0}]
} -returnCodes error -match glob -result {*no inverter curve*}

test lobes-apart {curves that share no range of x - y are refused} -body {
    gadsel::butterfly::lobes {{0 0.1} {0.1 0.0} {0.2 -0.1}} {{0.8 0.1} {0.9 0.0} {1.0 -0.1}}
} -returnCodes error -match glob -result {*share no range*}

# invR comes down to touch the ramp of invL at (0.25, 0.55), on the side of
# the stored 0, and rises away from it again, so the separation is 0 there
# with the same sign on both sides. The crossings are the two shared
# corners and the middle one.
test lobes-touch {a touch with the same sign on both sides is no crossing} -body {
    set left  [inverter {0 1 0.4 1 0.6 0 1 0}]
    set right [inverter {0 1 0.25 0.55 0.45 0.53 0.55 0 1 0}]
    lindex [lobes $left $right] 0
} -result 3

# ----------------------------------------------------------------------------
# Pairings of two sweeps (hold::judge)
# ----------------------------------------------------------------------------

set argv0 tests
source [file join $gadsel::test::root benches hold.tcl]

test judge-pairings {two holding pairings give the smaller of each lobe, from the hand figures above} -body {
    set early [inverter {0 1 0.3 1 0.5 0 1 0}]
    set late  [inverter {0 1 0.5 1 0.7 0 1 0}]
    set lobes [hold::judge [list $early $late] [list $late]]
    set one [gadsel::butterfly::lobes $early $late]
    set two [gadsel::butterfly::lobes $late $late]
    list [expr {[dict get $lobes snm0] == min([dict get $one snm0], [dict get $two snm0])}] \
        [expr {[dict get $lobes snm1] == min([dict get $one snm1], [dict get $two snm1])}] \
        [format %.3f [expr {1000 * [dict get $lobes snm1]}]]
} -result {1 1 300.000}

test judge-split {a holding and a lost pairing are undecided} -body {
    set steep [inverter {0 1 0.4 1 0.6 0 1 0}]
    # loop gain 0.1 times 5 leaves one crossing with the steep curve
    set weak  [inverter {0 0.55 1 0.45}]
    catch {hold::judge [list $steep $weak] [list $steep]} message options
    lrange [dict get $options -errorcode] 0 1
} -result {GADSEL UNDECIDED}

test judge-no-curve {a pairing that is no butterfly is undecided} -body {
    catch {hold::judge [list [inverter {0 0 1 1}]] [list [inverter {0 1 0.4 1 0.6 0 1 0}]]} message options
    list [lrange [dict get $options -errorcode] 0 1] [string match {*no inverter curve*} $message]
} -result {{GADSEL UNDECIDED} 1}

# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

proc trip {at supply} { expr {$supply >= $at} }

test bisect-known-trip {a trip at 333.3 mV is found within 5 mV above it} -body {
    set found [gadsel::butterfly::bisect {trip 333.3} 100 700 5]
    expr {$found >= 333.3 && $found <= 338.3}
} -result 1

test bisect-trip-near-bottom {a trip 1 mV above the bottom} -body {
    set found [gadsel::butterfly::bisect {trip 101} 100 700 5]
    expr {$found >= 101 && $found <= 106}
} -result 1

test bisect-trip-at-top {a trip at the top itself} -body {
    gadsel::butterfly::bisect {trip 700} 100 700 5
} -result 700

test bisect-both-hold {a range whose bottom holds fails} -body {
    gadsel::butterfly::bisect {trip 99} 100 700 5
} -returnCodes error -result {bisect: the bottom of the range, 100 mV, holds}

test bisect-neither-holds {a range whose top does not hold fails} -body {
    gadsel::butterfly::bisect {trip 701} 100 700 5
} -returnCodes error -result {bisect: the top of the range, 700 mV, does not hold}

# A solver that cannot tell below a supply, and holds above it
proc murky {below at supply} {
    if {$supply < $below} { error "no curve at $supply mV" {} {GADSEL UNDECIDED} }
    expr {$supply >= $at}
}

test bisect-undecided-bottom {an undecided bottom counts as not holding and the trip is found} -body {
    set found [gadsel::butterfly::bisect {murky 101 333.3} 100 700 5]
    list [expr {$found >= 333.3 && $found <= 338.3}] $gadsel::butterfly::undecided
} -result {1 100}

test bisect-undecided-middle {below an undecided middle the search goes on above it, as for a loss} -body {
    set found [gadsel::butterfly::bisect {murky 300 200} 100 700 5]
    list [expr {$found >= 300 && $found <= 305}] [lsort -integer $gadsel::butterfly::undecided]
} -result {1 {100 250 287 296}}

test bisect-undecided-reset {the list of undecided supplies starts empty on every search} -body {
    gadsel::butterfly::bisect {murky 300 200} 100 700 5
    gadsel::butterfly::bisect {trip 333.3} 100 700 5
    set gadsel::butterfly::undecided
} -result {}

# Holds at the bottom and from the trip up, as a solver gives it at -40 C
proc false_bottom {bottom at supply} { expr {$supply == $bottom || $supply >= $at} }

test bisect-false-bottom {a bottom that holds below a loss counts as undecided} -body {
    set found [gadsel::butterfly::bisect {false_bottom 100 333.3} 100 700 5]
    list [expr {$found >= 333.3 && $found <= 338.3}] $gadsel::butterfly::undecided
} -result {1 100}

# Undecided below 300 mV, as at -40 C, and holding at the bottom
proc murky_bottom {supply} {
    if {$supply == 100} { return 1 }
    murky 300 200 $supply
}

test bisect-false-bottom-undecided {a bottom that holds below undecided middles counts as undecided} -body {
    set found [gadsel::butterfly::bisect murky_bottom 100 700 5]
    list [expr {$found >= 300 && $found <= 305}] [lsort -integer $gadsel::butterfly::undecided]
} -result {1 {100 250 287 296}}

test bisect-undecided-top {an undecided top fails} -body {
    gadsel::butterfly::bisect {murky 800 200} 100 700 5
} -returnCodes error -result {bisect: the solver cannot decide the top of the range, 700 mV}

test bisect-other-error {an error without the undecided code ends the search} -body {
    gadsel::butterfly::bisect {error broken} 100 700 5
} -returnCodes error -result {broken}

test bisect-bad-range {a range in volts is refused} -body {
    gadsel::butterfly::bisect {trip 0.3} 0.1 0.7 5
} -returnCodes error -match glob -result {bisect: range 0.1 to 0.7 mV*}

# ----------------------------------------------------------------------------
# Curve files
# ----------------------------------------------------------------------------

test curve-read {columns are picked by name} -body {
    gadsel::butterfly::read_curve [curve_file " v-sweep v(qb) v(q)\n0 0.001 0.7\n0.35 0.35 0.3\n0.7 0.7 0.01\n"] v(qb) v(q)
} -result {{0.001 0.7} {0.35 0.3} {0.7 0.01}}

test curve-missing {a missing file fails} -body {
    gadsel::butterfly::read_curve [file join [gadsel::test::scratch] none.txt] v(qb) v(q)
} -returnCodes error -match glob -result {butterfly: no curve file at*}

test curve-garbled {a garbled line fails} -body {
    gadsel::butterfly::read_curve [curve_file " v-sweep v(qb) v(q)\n0 0 0.7\n0.35 0.35 nan(0x)\n0.7 0.7 0.01\n"] v(qb) v(q)
} -returnCodes error -match glob -result {butterfly: line 3 of * holds nan(0x), which is not a number}

test curve-nan {a value that ngspice printed as nan fails} -body {
    gadsel::butterfly::read_curve [curve_file " v-sweep v(qb) v(q)\n0 0 0.7\n0.35 0.35 nan\n0.7 0.7 0.01\n"] v(qb) v(q)
} -returnCodes error -match glob -result {butterfly: line 3 of * holds nan, which is not a number}

test curve-short-line {a line with a field missing fails} -body {
    gadsel::butterfly::read_curve [curve_file " v-sweep v(qb) v(q)\n0 0 0.7\n0.35 0.3\n0.7 0.7 0.01\n"] v(qb) v(q)
} -returnCodes error -match glob -result {butterfly: line 3 of * holds 2 fields, not 3*}

test curve-no-column {a file without the named column fails} -body {
    gadsel::butterfly::read_curve [curve_file " v-sweep v(qb)\n0 0\n0.35 0.35\n0.7 0.7\n"] v(qb) v(q)
} -returnCodes error -match glob -result {butterfly: * has no column v(q)}

test curve-no-header {a file that starts with numbers fails} -body {
    gadsel::butterfly::read_curve [curve_file "0 0 0.7\n0.35 0.35 0.3\n0.7 0.7 0.01\n"] v(qb) v(q)
} -returnCodes error -match glob -result {butterfly: * has no header of names*}

test curve-too-short {two points are not a curve} -body {
    gadsel::butterfly::read_curve [curve_file " v-sweep v(qb) v(q)\n0 0 0.7\n0.7 0.7 0.01\n"] v(qb) v(q)
} -returnCodes error -match glob -result {*fewer than 3}

cleanupTests
