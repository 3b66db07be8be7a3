# ----------------------------------------------------------------------------
# write.tcl  Write margins and energy of the extracted leaf
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bench.tcl]
source [file join $root lib ngspice.tcl]
source [file join $root lib timing.tcl]

namespace eval write {
    # The pulse, settling time, edge and gap come from lib/timing.tcl. The
    # write that sets the opposite bit first has a pulse of its own, and the
    # pulse study searches up to the longest pulse.
    variable timing {
        0.7 {preset 100e-6 longest 1e-3}
        1.8 {preset 100e-9 longest 10e-6}
    }

    # A level is on the written side when it is this far past VDD/2, in
    # parts of the supply
    variable side 0.1

    # Points per settling time at least, for the flat intervals
    variable points 100

    variable columns {time q qb p_vdd p_vddh p_wbl}
    variable past
    array set past {0 0.0 1 0.0}

    # The trapezoidal rule rings in the current of a source that drives a
    # capacitance, and a sum of delivered power alone rectifies the ringing
    # (0.5 pJ of a flat WWL pulse in a trial), so the bench integrates with
    # Gear's method
    variable method {method=gear}
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

proc write::timing {vdd} {
    variable timing
    dict for {supply entry} $timing {
        if {abs($vdd - $supply) < 1e-6} {
            set shared [gadsel::timing::at $supply]
            return [dict create pulse [dict get $shared write] settle [dict get $shared settle] \
                edge [dict get $shared edge] gap [dict get $shared gap] {*}$entry]
        }
    }
    error "write: no write timing for a supply of $vdd V"
}

# The events of one write that starts with its first edge at start, in the
# write order of lib/modes.tcl. Each edge follows the one before by an
# edge and a gap, and WWL falls a pulse after it has risen. Returns the
# event times {wl_fall wbl_set wwl_rise wwl_fall wl_rise wbl_hold end}.
proc write::events {start pulse edge gap} {
    set time $start
    set at {}
    foreach step [gadsel::modes::order] {
        dict set at $step $time
        set time [expr {$time + $edge + ($step eq {WWL rise} ? $pulse : $gap)}]
    }
    set names {{WL fall} {WBL set} {WWL rise} {WWL fall} {WL rise} {WBL release}}
    set times [lmap name $names { dict get $at $name }]
    lappend times [expr {[tcl::mathfunc::max {*}$times] + $edge}]
}

# WBL in a write of bit, offset V from the map's level toward the other
# rail; a negative offset lies past the rail
proc write::level {bit vdd offset} {
    set rail [gadsel::modes::volts write$bit WBL $vdd]
    expr {$rail + ($rail > $vdd / 2.0 ? -$offset : $offset)}
}

# Two writes: the first sets the opposite bit with WBL past its rail by
# past and the preset pulse, the second writes the bit with WBL at level and
# the pulse. Every other level is the map's, in hold between the writes.
# Returns the PWL points of WL, WWL and WBL and the times {confirm start
# judge hold stop}, where confirm reads the first write, judge and hold
# read the second.
proc write::plan {bit level vdd vddh entry {past 0.0}} {
    dict with entry {}
    foreach line {WL WWL WBL} {
        set idle($line) [gadsel::modes::volts hold $line $vdd $vddh]
        set [string tolower $line] [list 0 $idle($line)]
    }
    set opposite [expr {!$bit}]
    set start $gap
    set times {}
    foreach mode [list write$opposite write$bit] value [list [level $opposite $vdd [expr {-$past}]] $level] \
            width [list $preset $pulse] {
        set active(WL)  [gadsel::modes::volts $mode WL $vdd $vddh]
        set active(WWL) [gadsel::modes::volts $mode WWL $vdd $vddh]
        set active(WBL) $value
        lassign [events $start $width $edge $gap] wl_fall wbl_set wwl_rise wwl_fall wl_rise wbl_hold end
        foreach line {WL WWL WBL} on [list $wl_fall $wwl_rise $wbl_set] off [list $wl_rise $wwl_fall $wbl_hold] {
            lappend [string tolower $line] $on $idle($line) [expr {$on + $edge}] $active($line) \
                $off $active($line) [expr {$off + $edge}] $idle($line)
        }
        lappend times $wl_fall [expr {$wl_rise + $edge + $settle}]
        set start [expr {$wl_rise + $edge + $settle}]
    }
    lassign $times first confirm second judge
    set hold [expr {$judge + $settle}]
    set stop [expr {$hold + $edge}]
    foreach name {wl wwl wbl} { lappend $name $stop [lindex [set $name] end] }
    list $wl $wwl $wbl [list $confirm $second $judge $hold $stop]
}

# RWL and RBL keep their map level through hold and both writes, and are
# driven by DC sources
proc write::steady_lines {vdd} {
    foreach line $gadsel::modes::lines {
        if {$line in {WL WWL WBL}} continue
        set level [gadsel::modes::steady {hold write0 write1} $line]
        gadsel::ngspice::command "alter [gadsel::bench::source_of $line] dc = [expr {$level * double($vdd)}]"
    }
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

proc write::read_result {path names} {
    lindex [gadsel::bench::result write $path [llength $names]] 1
}

proc write::at {rows index time} {
    gadsel::bench::at write $rows $index $time
}

# Energy of a delivered power column between two times: the positive part
# of the line between each two of the simulator's own points, so that a
# source counts only while it delivers
proc write::energy {rows index from to} {
    set total 0.0
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set p [lindex $row $index]
        if {$previous ne {}} {
            lassign $previous t0 p0
            set low  [expr {max($t0, $from)}]
            set high [expr {min($t, $to)}]
            if {$high > $low && $t > $t0} {
                set a [expr {$p0 + ($p - $p0) * ($low - $t0) / ($t - $t0)}]
                set b [expr {$p0 + ($p - $p0) * ($high - $t0) / ($t - $t0)}]
                set total [expr {$total + [positive $a $b [expr {$high - $low}]]}]
            }
        }
        set previous [list $t $p]
    }
    return $total
}

# Area above zero of a line from a to b over a width
proc write::positive {a b width} {
    if {$a >= 0 && $b >= 0} { return [expr {0.5 * ($a + $b) * $width}] }
    if {$a <= 0 && $b <= 0} { return 0.0 }
    set high [expr {max($a, $b)}]
    expr {0.5 * $high * $width * $high / abs($b - $a)}
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

# Whether {q qb} lies on the side of bit, each node at least side times the
# supply past VDD/2
proc write::stored {bit levels vdd} {
    variable side
    gadsel::bench::stored $bit $levels $vdd $side
}

# A write of bit succeeded when the cell, confirmed on the opposite bit
# before the write, holds bit after it has settled and still holds it, no
# less firmly, at the end. A cell that was not on the opposite bit before
# the write ends the run, since such a write shows nothing.
proc write::judge {bit vdd before settled end} {
    foreach levels [list $before $settled $end] {
        if {[llength $levels] != 2} { error "write: '$levels' are not the levels of Q and QB" }
        foreach level $levels {
            if {![gadsel::bench::finite $level]} { error "write: level $level of Q or QB is not a number" }
        }
    }
    if {![stored [expr {!$bit}] $before $vdd]} {
        return -code error -errorcode {GADSEL PRESET} \
            "write: before the write of $bit the cell did not hold [expr {!$bit}] (Q [lindex $before 0] V, QB [lindex $before 1] V)"
    }
    if {![stored $bit $settled $vdd] || ![stored $bit $end $vdd]} {
        return 0
    }
    set apart_settled [expr {abs([lindex $settled 0] - [lindex $settled 1])}]
    set apart_end     [expr {abs([lindex $end 0] - [lindex $end 1])}]
    expr {$apart_end >= $apart_settled - 0.01 * $vdd}
}

# ----------------------------------------------------------------------------
# Margin search
# ----------------------------------------------------------------------------
# writes is a command that takes an offset of WBL from the rail of the
# written bit in mV, toward the other rail, and returns 1 if the write
# succeeds. The margin is the largest offset that writes, to 1 mV. Where
# even the rail does not write, offsets past the rail are searched down to
# half the supply, and a cell that writes nowhere gets minus half the supply.

proc write::margin {writes vdd_mv} {
    set vdd_mv [expr {int(round($vdd_mv))}]
    if {$vdd_mv < 2} {
        error "write: a supply of $vdd_mv mV is no range to search"
    }
    if {[{*}$writes $vdd_mv]} {
        error "write: an offset of the full supply, $vdd_mv mV, still writes"
    }
    if {[{*}$writes 0]} {
        set good 0
        set bad $vdd_mv
    } else {
        set good [expr {-($vdd_mv / 2)}]
        if {![{*}$writes $good]} {
            return $good
        }
        set bad 0
    }
    while {$bad - $good > 1} {
        set middle [expr {($good + $bad) / 2}]
        if {[{*}$writes $middle]} {
            set good $middle
        } else {
            set bad $middle
        }
    }
    return $good
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

proc write::pwl {source points} {
    set words [lmap value $points { format %.12g $value }]
    gadsel::ngspice::command "alter @$source\[pwl\] = \[ [join $words { }] \]"
}

# One transient of a write of bit with WBL at level. Returns {ok energy}:
# whether the write succeeded, and the energy in J that VDD, VDDH and WBL
# delivered from the WL fall of the write to the end of its settling. The
# lines and the storage nodes are also written to keep, where it is given.
proc write::attempt {bit level vdd vddh entry dir {keep {}}} {
    variable columns
    variable points
    variable past
    lassign [plan $bit $level $vdd $vddh $entry $past($bit)] wl wwl wbl times
    lassign $times confirm start judge hold stop
    pwl vwl $wl
    pwl vwwl $wwl
    pwl vwbl $wbl
    set step [expr {[dict get $entry settle] / $points}]
    # The transient runs a step past the last PWL point, because ngspice
    # can fail on a breakpoint that falls on its final time
    gadsel::ngspice::command [format "tran %.4g %.9g 0 %.4g" [dict get $entry edge] [expr {$stop + $step}] $step]
    gadsel::ngspice::command "let p_vdd = -v(vdd) * vvdd#branch"
    gadsel::ngspice::command "let p_vddh = -v(wwl) * vwwl#branch"
    gadsel::ngspice::command "let p_wbl = -v(wbl) * vwbl#branch"
    set path [file join $dir write.txt]
    file delete $path
    gadsel::ngspice::command "wrdata $path v(q) v(qb) p_vdd p_vddh p_wbl"
    if {$keep ne {}} {
        gadsel::ngspice::command "wrdata [file join $dir $keep] v(wl) v(wwl) v(wbl) v(q) v(qb)"
    }
    gadsel::ngspice::command "destroy all"
    set rows [read_result $path $columns]

    set before  [list [at $rows 1 $confirm] [at $rows 2 $confirm]]
    set settled [list [at $rows 1 $judge] [at $rows 2 $judge]]
    set end     [list [at $rows 1 $hold] [at $rows 2 $hold]]
    set ok [judge $bit $vdd $before $settled $end]
    set parts [lmap index {3 4 5} { energy $rows $index $start $judge }]
    list $ok [tcl::mathop::+ {*}$parts] $parts
}

# The first write of bit with WBL at its rail. The opposite bit is set with
# WBL at its rail, or, where that does not hold, half a supply past it, as
# far as the margin search goes, so that a cell that cannot be written one
# way still gets a figure the other way. Its transient stays in the run
# folder as write<bit>_rail.txt for the datasheet's plots.
proc write::first {bit vdd vddh entry dir} {
    variable past
    set past($bit) 0.0
    set keep write${bit}_rail.txt
    if {![catch {attempt $bit [level $bit $vdd 0.0] $vdd $vddh $entry $dir $keep} result options]} {
        return $result
    }
    if {[lrange [dict get $options -errorcode] 0 1] ne {GADSEL PRESET}} {
        return -options $options $result
    }
    set past($bit) [expr {$vdd / 2.0}]
    puts [format "setting %d with WBL at its rail did not hold, so it is set with WBL %.4g V past the rail" [expr {!$bit}] $past($bit)]
    attempt $bit [level $bit $vdd 0.0] $vdd $vddh $entry $dir $keep
}

# The writes command of the margin search: offset in mV from the rail of bit
proc write::trial {bit vdd vddh entry dir offset_mv} {
    set level [level $bit $vdd [expr {$offset_mv / 1000.0}]]
    lassign [attempt $bit $level $vdd $vddh $entry $dir] ok
    puts [format "step write %d with WBL at %.4f V: %s" $bit $level [expr {$ok ? "written" : "not written"}]]
    return $ok
}

# ----------------------------------------------------------------------------
# Shortest pulse
# ----------------------------------------------------------------------------
# writes takes a pulse in s. The search confirms that the longest pulse
# writes, then halves the ratio of a writing and a failing pulse until it
# is below 1 + resolution. Returns {pulse bound}: the shortest pulse found
# to write, and 1 where the shortest of the range already writes, so that
# the edges alone write and the figure is an upper bound.

proc write::shortest {writes shortest longest resolution} {
    if {!($shortest > 0 && $longest > $shortest && $resolution > 0)} {
        error "write: no pulse range from $shortest s to $longest s at a resolution of $resolution"
    }
    if {![{*}$writes $longest]} {
        error "write: even a pulse of $longest s does not write"
    }
    if {[{*}$writes $shortest]} {
        return [list $shortest 1]
    }
    set good $longest
    set bad $shortest
    while {$good / $bad > 1 + $resolution} {
        set middle [expr {sqrt($good * $bad)}]
        if {[{*}$writes $middle]} {
            set good $middle
        } else {
            set bad $middle
        }
    }
    list $good 0
}

proc write::pulse_trial {bit vdd vddh entry dir pulse} {
    dict set entry pulse $pulse
    lassign [attempt $bit [level $bit $vdd 0.0] $vdd $vddh $entry $dir] ok
    puts [format "step write %d with a pulse of %.4g s: %s" $bit $pulse [expr {$ok ? "written" : "not written"}]]
    return $ok
}

proc write::run {pulse search tighten} {
    set run [gadsel::bench::environment {HEADER NETLIST DIR VDD VDDH}]
    foreach key {HEADER NETLIST DIR} { dict set run $key [file normalize [dict get $run $key]] }
    set vdd  [gadsel::bench::number SIGNOFF_VDD [dict get $run VDD]]
    set vddh [gadsel::bench::number SIGNOFF_VDDH [dict get $run VDDH]]
    set dir  [dict get $run DIR]
    set entry [timing $vdd]
    if {$pulse ne {}} { dict set entry pulse $pulse }

    variable method
    set deck [gadsel::bench::deck write $dir [dict get $run HEADER] [dict get $run NETLIST] gadsel_write_tb $tighten $method]
    puts "solver: [gadsel::bench::settings $tighten] [string map {= " "} $method], other settings at the ngspice defaults"
    puts [format "timing: pulse %.4g s, settle %.4g s, edge %.4g s, gap %.4g s, WWL high at %.4g V" \
        [dict get $entry pulse] [dict get $entry settle] [dict get $entry edge] [dict get $entry gap] $vddh]

    cd $dir
    gadsel::ngspice::start $deck [file join $dir ngspice.log]
    steady_lines $vdd
    if {$search} {
        foreach bit {0 1} {
            first $bit $vdd $vddh $entry $dir
            lassign [shortest [list write::pulse_trial $bit $vdd $vddh $entry $dir] 1e-11 [dict get $entry longest] 0.05] found bound
            gadsel::bench::figure pulse${bit}_ns [expr {$found * 1e9}]
            if {$bound} { puts "pulse${bit}_ns is an upper bound: the shortest pulse tried writes" }
        }
        gadsel::ngspice::stop
        return
    }
    set energies {}
    foreach bit {0 1} {
        lassign [first $bit $vdd $vddh $entry $dir] ok energy parts
        if {!$ok} {
            puts "write $bit with WBL at its rail: not written"
        }
        puts [format "energy of write %d with WBL at its rail: VDD %.4g fJ, VDDH %.4g fJ, WBL %.4g fJ" \
            $bit {*}[lmap part $parts { expr {$part * 1e15} }]]
        lappend energies $energy
        set margin($bit) [margin [list write::trial $bit $vdd $vddh $entry $dir] [expr {$vdd * 1000}]]
    }
    gadsel::ngspice::stop

    gadsel::bench::figure margin0_mv $margin(0)
    gadsel::bench::figure margin1_mv $margin(1)
    gadsel::bench::figure energy0_fj [expr {[lindex $energies 0] * 1e15}]
    gadsel::bench::figure energy1_fj [expr {[lindex $energies 1] * 1e15}]
    gadsel::bench::figure energy_fj  [expr {([lindex $energies 0] + [lindex $energies 1]) / 2 * 1e15}]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# -pulse S sets another WWL pulse, and -shortest searches the shortest pulse
# that writes each bit with WBL at its rail, for the pulse study
# (studies/write). -tighten is every bench's (lib/bench.tcl).

# Sourced by the tests, which call the procedures themselves
if {[file normalize [info script]] ne [file normalize $::argv0]} return

set pulse {}
set search 0
set rest {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-pulse" && [gadsel::bench::finite [lindex $argv $index+1]] && [lindex $argv $index+1] > 0} {
        set pulse [lindex $argv [incr index]]
    } elseif {$word eq "-shortest"} {
        set search 1
    } else {
        lappend rest $word
    }
}
gadsel::bench::main write [list write::run $pulse $search] $rest {[-tighten N] [-pulse S] [-shortest]}
