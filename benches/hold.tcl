# ----------------------------------------------------------------------------
# hold.tcl  Hold SNM and retention voltage of the extracted leaf
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bench.tcl]
source [file join $root lib ngspice.tcl]
source [file join $root lib butterfly.tcl]

namespace eval hold {
    # A latch needs a loop gain above 1, which takes at least 2 ln 2 kT/q
    # (27.9 mV at -40 C), so the bottom can never hold
    variable top_mv        700
    variable bottom_mv     25
    variable resolution_mv 5

    # Sweep points across the supply, and the overrun past each rail that
    # keeps the stable crossings inside both curves
    variable points  400
    variable overrun 0.02

    # 1 Ohm forces a node within 0.1 mV at the largest cell current, and
    # let ngspice start sweeps at -40 C and 100 mV that 1 mOhm did not
    variable force 1.0
    variable open  1e30

    variable cache {}
    variable serial 0
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

# Q forced, QB forced, or both free
proc hold::forcing {node} {
    variable force
    variable open
    gadsel::ngspice::command "alter rfq = [expr {$node eq {q} ? $force : $open}]"
    gadsel::ngspice::command "alter rfqb = [expr {$node eq {qb} ? $force : $open}]"
}

# The curve is read against the forced node itself, not its source. At
# -40 C and low supplies ngspice can need its fallbacks (gmin stepping,
# source stepping, a transient operating point) to start a sweep. A sweep
# that needed the transient operating point is repeated from the other end.
# Each solve converges to reltol times the voltage plus vntol (ngspice
# defaults, 1e-3 and 1 uV), so two solves of one point may differ by twice
# that, and two sweeps within it give one curve. Two sweeps further apart
# are both returned, and the butterfly is judged on each.
proc hold::sweep {source input output vdd path} {
    variable points
    variable overrun
    set low  [format %.6g [expr {-$overrun * $vdd}]]
    set high [format %.6g [expr {(1 + $overrun) * $vdd}]]
    set step [format %.6g [expr {$vdd / $points}]]

    set curves {}
    foreach range [list [list $low $high $step] [list $high $low -$step]] {
        set before $gadsel::ngspice::fallbacks
        solve "dc $source [join $range { }]"
        lappend curves [gadsel::butterfly::read_curve [gadsel::ngspice::curve [list $input $output] $path] $input $output]
        gadsel::ngspice::command "destroy all"
        if {$gadsel::ngspice::fallbacks == $before} {
            return [list [lindex $curves end]]
        }
        if {[llength $curves] == 1} {
            puts "sweep of $source at $vdd V used the transient operating point, repeated from the other end"
        }
    }

    lassign $curves upward downward
    set downward [lreverse $downward]
    if {![catch {agree $upward $downward "the two sweeps of $source at $vdd V"}]} {
        return [list $upward]
    }
    set valid {}
    foreach curve [list $upward $downward] direction {upward downward} {
        if {[catch {falling $curve "the $direction sweep of $source at $vdd V"} message]} {
            puts "dropped: $message"
        } else {
            lappend valid $curve
        }
    }
    if {![llength $valid]} {
        puts "undecided: no sweep of $source at $vdd V is a transfer curve"
        error "no sweep of $source at $vdd V is a transfer curve" {} {GADSEL UNDECIDED}
    }
    if {[llength $valid] == 2} { puts "both sweeps of $source at $vdd V judged, they differ" }
    return $valid
}

# An inverter's output never rises with its input, so a fallback sweep
# whose output rises by more than two solver tolerances is no transfer
# curve. ngspice gives such sweeps at -40 C and low supplies.
proc hold::falling {curve what} {
    set previous {}
    foreach point $curve {
        lassign $point input output
        if {$previous ne {} && $output - [lindex $previous 1] > 2 * (1e-3 * max(abs($output), abs([lindex $previous 1])) + 1e-6)} {
            error "$what rises from [lindex $previous 1] V to $output V between $input V and [lindex $previous 0] V"
        }
        set previous $point
    }
}

# A sweep that every fallback of ngspice failed to start is undecided, and
# any other failure is the bench's own
proc hold::solve {text} {
    if {[catch {gadsel::ngspice::command $text} message options]} {
        catch {gadsel::ngspice::command "destroy all"}
        if {[regexp {stepping failed|[Ii]teration limit|[Tt]imestep too small|[Tt]ransient op failed} $message]} {
            puts "undecided: $message"
            error $message {} {GADSEL UNDECIDED}
        }
        return -options $options $message
    }
}

# Lobes of every pairing of the curves. Pairings that all hold, or all do
# not, give the smaller lobes of any of them, and a split is undecided.
proc hold::combine {pairings} {
    set verdicts [lsort -unique [lmap lobes $pairings { holding $lobes }]]
    if {[llength $verdicts] > 1} {
        error "the pairings of the two sweeps disagree on whether the cell holds" {} {GADSEL UNDECIDED}
    }
    set worst [lindex $pairings 0]
    foreach lobes [lrange $pairings 1 end] {
        if {[dict get $lobes snm] < [dict get $worst snm]} { set worst $lobes }
    }
    foreach key {snm0 snm1} {
        dict set worst $key [tcl::mathfunc::min {*}[lmap lobes $pairings { dict get $lobes $key }]]
    }
    dict set worst snm [expr {min([dict get $worst snm0], [dict get $worst snm1])}]
    return $worst
}

# Butterfly of every pairing of the curves of invL and invR, combined.
# Two inverter curves cross once, three times, or five times where a square
# fits next to a stored state, so an even count or more than five crossings
# come from the solver and not from the cell, and are undecided.
proc hold::judge {left right} {
    set pairings {}
    foreach curve $left {
        foreach other $right {
            if {[catch {gadsel::butterfly::lobes $curve $other} lobes]} {
                error $lobes {} {GADSEL UNDECIDED}
            }
            set count [llength [dict get $lobes crossings]]
            if {$count > 5} {
                error "$count crossings" {} {GADSEL UNDECIDED}
            }
            lappend pairings $lobes
        }
    }
    combine $pairings
}

proc hold::holding {lobes} {
    expr {[llength [dict get $lobes crossings]] >= 3 && [dict get $lobes snm0] > 0 && [dict get $lobes snm1] > 0}
}

# Two curves of the same points agree when each input and each output lies
# within twice the convergence tolerance of the other
proc hold::agree {first second what} {
    if {[llength $first] != [llength $second]} {
        error "$what hold [llength $first] and [llength $second] points"
    }
    foreach one $first other $second {
        foreach value $one value2 $other {
            if {abs($value - $value2) > 2 * (1e-3 * max(abs($value), abs($value2)) + 1e-6)} {
                error "$what disagree: $one against $other"
            }
        }
    }
}

# Both curves of the one cell at one supply
proc hold::butterfly {vdd_mv {fresh 0}} {
    variable cache
    variable serial
    if {!$fresh && [dict exists $cache $vdd_mv]} {
        return [dict get $cache $vdd_mv]
    }
    set vdd [expr {$vdd_mv / 1000.0}]
    gadsel::bench::hold_levels $vdd
    forcing qb
    set left [sweep vfqb v(qb) v(q) $vdd [file join [pwd] invL_$vdd_mv.txt]]
    forcing q
    set right [sweep vfq v(q) v(qb) $vdd [file join [pwd] invR_$vdd_mv.txt]]
    forcing none
    if {[catch {judge $left $right} lobes options]} {
        puts "undecided: $lobes at $vdd_mv mV"
        return -options $options $lobes
    }
    dict set cache $vdd_mv $lobes
    puts [format "step %d: %d mV, %d crossings, lobes %.2f mV and %.2f mV" [incr serial] $vdd_mv \
        [llength [dict get $lobes crossings]] [expr {1000 * [dict get $lobes snm0]}] [expr {1000 * [dict get $lobes snm1]}]]
    return $lobes
}

proc hold::holds {vdd_mv} {
    holding [butterfly $vdd_mv]
}

# Channel current of every device with QB forced low at one supply
proc hold::currents {vdd devices} {
    gadsel::bench::hold_levels $vdd
    forcing qb
    gadsel::ngspice::command "op"
    set values [gadsel::ngspice::values {*}[lmap device $devices { string cat $device {[id]} }]]
    gadsel::ngspice::command "destroy all"
    forcing none
    return $values
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc hold::deck {dir header netlist tighten} {
    gadsel::bench::deck hold $dir $header $netlist gadsel_hold_tb $tighten
}

proc hold::run {tighten} {
    variable top_mv
    variable bottom_mv
    variable resolution_mv

    set run [gadsel::bench::environment {HEADER NETLIST DIR VDD}]
    foreach key {HEADER NETLIST DIR} { dict set run $key [file normalize [dict get $run $key]] }
    set vdd_mv [expr {round(1000 * [gadsel::bench::number SIGNOFF_VDD [dict get $run VDD]])}]
    set dir [dict get $run DIR]
    set deck [deck $dir [dict get $run HEADER] [dict get $run NETLIST] $tighten]
    puts "solver: [gadsel::bench::settings $tighten], other settings at the ngspice defaults"

    cd $dir
    gadsel::ngspice::start $deck [file join $dir ngspice.log]
    set lobes [butterfly $vdd_mv]
    set drv [gadsel::butterfly::bisect hold::holds $bottom_mv $top_mv $resolution_mv]
    set undecided $gadsel::butterfly::undecided
    if {[llength $undecided]} {
        puts "retention: the solver could not decide at [join $undecided { and }] mV"
    }

    # The first step repeated after the search must give the same butterfly
    # within two sweep steps. At -40 C Newton stops within its tolerance at
    # points that depend on where it started, and a repeat was seen to move
    # a lobe by 1.2 steps without any fallback. A new mismatch draw moves
    # the lobes by several steps (sigma 7 mV to 14 mV at 0.7 V).
    set again [butterfly $vdd_mv 1]
    foreach key {snm0 snm1} {
        set before [dict get $lobes $key]
        set after [dict get $again $key]
        if {abs($after - $before) > 2 * $vdd_mv / 1000.0 / $hold::points} {
            error "$key at $vdd_mv mV read [dict get $lobes $key] V before the search and [dict get $again $key] V after it"
        }
    }
    if {[llength [dict get $again crossings]] != [llength [dict get $lobes crossings]]} {
        error "the crossings at $vdd_mv mV changed during the search"
    }
    puts "fallbacks: $gadsel::ngspice::fallbacks solves needed the transient operating point"
    gadsel::ngspice::stop

    gadsel::bench::figure snm_mv  [expr {1000 * [dict get $lobes snm]}]
    gadsel::bench::figure snm0_mv [expr {1000 * [dict get $lobes snm0]}]
    gadsel::bench::figure snm1_mv [expr {1000 * [dict get $lobes snm1]}]
    gadsel::bench::figure crossings [llength [dict get $lobes crossings]]
    gadsel::bench::figure drv_mv $drv
    # drv_mv is then an upper bound, the lowest supply decided to hold
    set middle [lsearch -inline -all -not -exact $undecided $bottom_mv]
    if {[llength $middle]} { gadsel::bench::figure drv_undecided_mv [tcl::mathfunc::max {*}$middle] }
}

# Sourced by the tests, which call the procedures themselves
if {[file normalize [info script]] ne [file normalize $::argv0]} return

gadsel::bench::main hold hold::run $argv
