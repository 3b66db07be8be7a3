# ----------------------------------------------------------------------------
# truth.tcl  Line levels and data of the truth testbench
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bench.tcl]
source [file join $root lib timing.tcl]
source [file join $root lib truth.tcl]

namespace eval truth {
    # A line is at its table level within this part of VDD of the rail
    variable tolerance 0.1

    # A bit is held with Q and QB each this far past VDD/2, in parts of
    # the supply, as in the read and write benches
    variable side 0.1

    # RBL reads as discharged once it has dropped by the swing of the read
    # rows
    variable swing 0.150

    variable columns {time force wl wwl rwl wbl rbl xdut.q xdut.qb d we pchb}
}

# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------

# {index rows}, index a dict from name to column. The header must hold
# every name once, in any order after time.
proc truth::load {path {columns {}}} {
    if {$columns eq {}} { set columns $truth::columns }
    gadsel::bench::columns truth $path $columns
}

proc truth::level {rows index name time} {
    gadsel::bench::at truth $rows [dict get $index $name] $time
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

# Distance of a line from the rail of its table level
proc truth::distance {line level volts vdd vddh} {
    set rail [expr {!$level ? 0.0 : $line eq "WWL" ? $vddh : $vdd}]
    expr {abs($volts - $rail)}
}

# Stored bit of {q qb}: 1, 0, or none where neither side is clear
proc truth::stored {levels vdd} {
    variable side
    foreach bit {1 0} {
        if {[gadsel::bench::stored $bit $levels $vdd $side]} { return $bit }
    }
    return none
}

# Returns {figures notes}. Every sample time comes from lib/truth.tcl, and
# every expected level from the table that it holds.
proc truth::judge {path vdd vddh} {
    variable tolerance
    variable swing
    foreach {name value} [list VDD $vdd VDDH $vddh] {
        if {![gadsel::bench::finite $value] || $value <= 0} {
            error "truth: $name is '$value', not a positive supply"
        }
    }
    set expected [gadsel::truth::expected]
    lassign [gadsel::truth::sequence] - - marks
    set times [gadsel::truth::times $vdd]
    lassign [load $path] index rows

    set stop [dict get $times [dict get [lindex $marks end] time]]
    if {[lindex $rows end 0] < $stop * (1 - 1e-9)} {
        error "truth: $path ends at [lindex $rows end 0] s, before the sequence ends at $stop s"
    }

    set notes {}
    set level_errors 0
    set data_errors 0
    set levels_checked 0
    set data_checked 0
    set worst_level 0.0
    set read_drops {0 {} 1 {}}
    foreach mark $marks {
        set kind [dict get $mark kind]
        set time [dict get $times [dict get $mark time]]
        set at [format %.6g $time]

        # The switches must close exactly in the forcing intervals of the
        # sequence, or the deck was made from another one
        set forced [expr {[level $rows $index force $time] > 0.5}]
        if {$forced != ($kind eq "force")} {
            error "truth: the forcing switches are [expr {$forced ? "closed" : "open"}] at $at s, against the sequence of lib/truth.tcl"
        }

        switch -- $kind {
            force - stop {}
            level {
                set mode [dict get $mark mode]
                set line [dict get $mark line]
                set wanted [dict get $expected $mode $line]
                set volts [level $rows $index [string tolower $line] $time]
                set apart [distance $line $wanted $volts $vdd $vddh]
                incr levels_checked
                if {$apart > $tolerance * $vdd} {
                    incr level_errors
                    lappend notes [format "mismatch: %s in %s is %.4g V at %s s, and the table holds %d" $line $mode $volts $at $wanted]
                } elseif {$apart > $worst_level} {
                    set worst_level $apart
                }
            }
            bit {
                set step [dict get $mark step]
                set wanted [dict get $mark expect]
                set found [stored [list [level $rows $index xdut.q $time] [level $rows $index xdut.qb $time]] $vdd]
                incr data_checked
                if {$found ne $wanted} {
                    incr data_errors
                    set when [dict get $mark when]
                    if {$when eq "before"} {
                        lappend notes "mismatch: $step at $at s does not start from a stored $wanted (found $found)"
                    } else {
                        lappend notes "mismatch: the stored bit after $step at $at s is $found, not $wanted"
                    }
                }
            }
            reference {
                set reference [level $rows $index rbl $time]
            }
            read {
                if {![info exists reference]} {
                    error "truth: the read at $at s has no RBL level from before RWL rose"
                }
                set wanted [dict get $mark expect]
                set drop [expr {$reference - [level $rows $index rbl $time]}]
                unset reference
                set found [expr {$drop >= $swing}]
                dict lappend read_drops $wanted $drop
                incr data_checked
                if {$found != $wanted} {
                    incr data_errors
                    lappend notes [format "mismatch: the read at %s s of a stored %d reads %d, RBL down by %.4g mV" $at $wanted $found [expr {$drop * 1e3}]]
                }
            }
            default {
                error "truth: the sequence holds a mark of unknown kind '$kind'"
            }
        }
    }
    if {!$levels_checked || !$data_checked} {
        error "truth: the sequence checks $levels_checked levels and $data_checked data"
    }

    set figures [dict create \
        errors         [expr {$level_errors + $data_errors}] \
        levels_checked $levels_checked \
        level_errors   $level_errors \
        data_checked   $data_checked \
        data_errors    $data_errors \
        level_worst_mv [expr {$worst_level * 1e3}]]
    foreach bit {1 0} name {read1_drop_mv read0_drop_mv} {
        set drops [dict get $read_drops $bit]
        if {![llength $drops]} { error "truth: the data pass reads no stored $bit" }
        set pick [expr {$bit ? [tcl::mathfunc::min {*}$drops] : [tcl::mathfunc::max {*}$drops]}]
        dict set figures $name [expr {$pick * 1e3}]
    }
    list $figures $notes
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc truth::run {tighten} {
    set run [gadsel::bench::environment {DIR VDD VDDH}]
    set dir [file normalize [dict get $run DIR]]
    set vdd [gadsel::bench::number SIGNOFF_VDD [dict get $run VDD]]
    set vddh [gadsel::bench::number SIGNOFF_VDDH [dict get $run VDDH]]
    gadsel::bench::deck_settings truth [file join $dir run.sp] $tighten
    puts "solver: [gadsel::bench::settings $tighten] method gear, largest step 1/2000 of the transient, other settings at the ngspice defaults"
    set timing [gadsel::timing::at $vdd]
    puts [format "timing: write %.4g s, setup %.4g s, precharge %.4g s, read %.4g s, settle %.4g s, edge %.4g s, gap %.4g s" \
        {*}[lmap name {write setup precharge read settle edge gap} { dict get $timing $name }]]
    lassign [judge [file join $dir truth.txt] $vdd $vddh] figures notes
    foreach note $notes { puts $note }
    dict for {name value} $figures {
        gadsel::bench::figure $name $value
    }
}

# Sourced by the tests, which call the procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} return

gadsel::bench::main truth truth::run $argv
