# ----------------------------------------------------------------------------
# read.tcl  Swing, read time and stored bits of the read testbench
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bench.tcl]
source [file join $root lib timing.tcl]

namespace eval read {
    # The row samples both drops this long after RWL rises
    variable sample 10e-9

    # Swing at which the read time is taken
    variable target 0.150

    # A bit is held with Q and QB each this far past VDD/2, in parts of the
    # supply, and a line is high or low this far from its rail
    variable side 0.1

    variable lines   {wl_sel rwl_sel pchb rbl_one rbl_zero}
    variable columns {xone xzero}
    variable rows    16

    # Column one holds 1 in the selected row x0 and 0 elsewhere, column
    # zero the opposite
    variable selected 0
}

# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------

# Stored bit of every leaf, as a dict of the Q probe name and its bit
proc read::bits {} {
    variable columns
    variable rows
    variable selected
    set bits {}
    foreach column $columns bit {1 0} {
        for {set row 0} {$row < $rows} {incr row} {
            dict set bits $column.x$row [expr {$row == $selected ? $bit : !$bit}]
        }
    }
    return $bits
}

proc read::names {} {
    variable lines
    set names [concat time $lines]
    foreach cell [dict keys [bits]] { lappend names $cell.q $cell.qb }
    return $names
}

# The result as {index rows}, index a dict from name to column. The header
# must hold every name once, in any order.
proc read::load {path} {
    gadsel::bench::columns read $path [names]
}

proc read::level {rows index name time} {
    gadsel::bench::at read $rows [dict get $index $name] $time
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

# Each access of a line active at high: {start end} at its half-supply
# crossings. Every start must have an end before the next start.
proc read::pulses {rows index name vdd {active high}} {
    if {$active ni {high low}} {
        error "read: a line is active high or low, not '$active'"
    }
    set column [dict get $index $name]
    set on  [expr {$active eq "high" ? "rise" : "fall"}]
    set off [expr {$active eq "high" ? "fall" : "rise"}]
    set starts [gadsel::bench::crossings $rows $column [expr {$vdd / 2.0}] $on]
    set ends   [gadsel::bench::crossings $rows $column [expr {$vdd / 2.0}] $off]
    if {[llength $starts] != [llength $ends]} {
        error "read: $name has [llength $starts] starts and [llength $ends] ends"
    }
    set pulses {}
    set last -inf
    foreach start $starts end $ends {
        if {!($last < $start && $start < $end)} {
            error "read: the edges of $name are out of order near [format %.4g $start] s"
        }
        lappend pulses [list $start $end]
        set last $end
    }
    return $pulses
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Drop of an RBL column from the RWL rise at start to time after it. RWL must
# still be high then, so that the drop belongs to the read that rose.
proc read::drop {rows index rbl start time vdd} {
    variable side
    set at [expr {$start + $time}]
    if {[level $rows $index rwl_sel $at] < (1.0 - $side) * $vdd} {
        error "read: RWL is not high [format %.4g $time] s after its edge at [format %.6g $start] s"
    }
    expr {[level $rows $index $rbl $start] - [level $rows $index $rbl $at]}
}

# The row's swing: the drop of the read that discharges RBL less the drop of
# the read that does not
proc read::swing {drop0 leak} {
    foreach value [list $drop0 $leak] {
        if {![gadsel::bench::finite $value]} { error "read: drop $value is not a number" }
    }
    expr {$drop0 - $leak}
}

# Time after start at which the swing first reaches target before end, or
# {} where it does not
proc read::reach {rows index start end target} {
    set one  [dict get $index rbl_one]
    set zero [dict get $index rbl_zero]
    set base [expr {[level $rows $index rbl_zero $start] - [level $rows $index rbl_one $start]}]
    set previous [list $start 0.0]
    foreach row $rows {
        set t [lindex $row 0]
        if {$t <= $start} continue
        if {$t > $end} {
            set t $end
            set swing [expr {[level $rows $index rbl_zero $end] - [level $rows $index rbl_one $end] - $base}]
        } else {
            set swing [expr {[lindex $row $zero] - [lindex $row $one] - $base}]
        }
        lassign $previous t0 s0
        if {$swing >= $target} {
            if {$swing == $s0} { return [expr {$t - $start}] }
            return [expr {$t0 + ($t - $t0) * ($target - $s0) / ($swing - $s0) - $start}]
        }
        if {$t >= $end} break
        set previous [list $t $swing]
    }
    return {}
}

# Leaves that do not hold their bit at time, by name
proc read::lost {rows index time vdd} {
    variable side
    set found {}
    dict for {cell bit} [bits] {
        set levels [list [level $rows $index $cell.q $time] [level $rows $index $cell.qb $time]]
        if {![gadsel::bench::stored $bit $levels $vdd $side]} { lappend found $cell }
    }
    return $found
}

# Everything the bench prints, as a dict, from the result file at path. The
# times of lib/timing.tcl at vdd tell how long read 2 must hold WL low.
proc read::judge {path vdd} {
    variable sample
    variable target
    variable side
    set timing [gadsel::timing::at $vdd]
    lassign [load $path] index rows

    set reads [pulses $rows $index rwl_sel $vdd]
    set accesses [pulses $rows $index wl_sel $vdd low]
    set precharges [pulses $rows $index pchb $vdd]
    if {[llength $reads] != 2 || [llength $accesses] != 2} {
        error "read: the transient holds [llength $reads] RWL pulses and [llength $accesses] WL pulses, not two reads"
    }

    # Order of each read: precharge off, then WL low around the RWL pulse
    foreach read $reads access $accesses {
        lassign $read rise fall
        lassign $access low high
        if {$low > $rise + [dict get $timing edge] || $high < $fall} {
            error "read: WL is not low through the RWL pulse at [format %.6g $rise] s"
        }
        if {[level $rows $index pchb $rise] < (1.0 - $side) * $vdd} {
            error "read: PCHB is not high when RWL rises at [format %.6g $rise] s"
        }
        foreach rbl {rbl_one rbl_zero} {
            if {[level $rows $index $rbl $rise] < (1.0 - $side) * $vdd} {
                error "read: $rbl was not precharged when RWL rose at [format %.6g $rise] s"
            }
        }
    }

    # Bits before read 1, after it and after read 2. Each read follows the
    # end of a precharge (PCHB rising), where the bits are checked.
    set first [lindex $reads 0 0]
    set second [lindex $reads 1 0]
    set ends [lmap pulse $precharges { lindex $pulse 0 }]
    if {[llength $ends] != 2 || !([lindex $ends 0] < $first && $first < [lindex $ends 1] && [lindex $ends 1] < $second)} {
        error "read: the precharge does not end once before each read"
    }
    set precharge [dict get $timing precharge]
    set starts [list [lindex $rows 0 0] [lindex $precharges 0 1]]
    foreach start $starts end $ends {
        if {$end - $start < $precharge * (1 - 1e-6)} {
            error "read: the precharge that ends at [format %.6g $end] s lasts [format %.6g [expr {$end - $start}]] s, less than the $precharge s of lib/timing.tcl"
        }
    }
    set before [lindex $ends 0]
    set checks [list [lindex $ends 1] [lindex $rows end 0]]
    set wrong [lost $rows $index $before $vdd]
    if {[llength $wrong]} {
        error "read: before read 1 [join $wrong {, }] did not hold the bit the bench stored"
    }
    set flips {}
    foreach time $checks {
        lappend flips {*}[lost $rows $index $time $vdd]
    }

    set drop0 [drop $rows $index rbl_one $first $sample $vdd]
    set leak  [drop $rows $index rbl_zero $first $sample $vdd]
    set window [expr {[lindex $reads 0 1] - $first}]
    set read_time [dict get $timing read]
    set reached [reach $rows $index $first [lindex $reads 0 1] $target]
    set held [expr {[lindex $accesses 1 1] - [lindex $accesses 1 0]}]
    if {$held < [dict get $timing wl_low] * (1 - 1e-6)} {
        error "read: read 2 holds WL low for [format %.6g $held] s, less than the [dict get $timing wl_low] s of lib/timing.tcl"
    }

    set figures [dict create \
        drop0_mv [expr {$drop0 * 1e3}] \
        leak_mv  [expr {$leak * 1e3}] \
        swing_mv [expr {[swing $drop0 $leak] * 1e3}]]
    set notes {}
    if {$reached eq {}} {
        dict set figures t150_ns [expr {$window * 1e9}]
        lappend notes "t150_ns is a lower bound: the swing stayed below [expr {$target * 1e3}] mV for the whole read window"
    } else {
        dict set figures t150_ns [expr {$reached * 1e9}]
    }
    set at_read [expr {[drop $rows $index rbl_one $first $read_time $vdd] - [drop $rows $index rbl_zero $first $read_time $vdd]}]
    dict set figures swing_read_mv [expr {$at_read * 1e3}]
    dict set figures wl_low_us [expr {$held * 1e6}]
    dict set figures flips [llength $flips]
    dict set figures bits_checked [expr {[llength $checks] * [dict size [bits]]}]
    if {[llength $flips]} {
        lappend notes "bits lost: [join $flips {, }]"
    }
    list $figures $notes
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The deck must carry the solver settings that the bench states
proc read::deck {path tighten} {
    gadsel::bench::deck_settings read $path $tighten
}

proc read::run {tighten} {
    set run [gadsel::bench::environment {DIR VDD}]
    set dir [file normalize [dict get $run DIR]]
    set vdd [gadsel::bench::number SIGNOFF_VDD [dict get $run VDD]]
    deck [file join $dir run.sp] $tighten
    puts "solver: [gadsel::bench::settings $tighten] method gear, largest step a thousandth of the transient, other settings at the ngspice defaults"
    set timing [gadsel::timing::at $vdd]
    puts [format "timing: precharge %.4g s, read %.4g s, WL low in read 2 %.4g s, edge %.4g s, gap %.4g s" \
        {*}[lmap name {precharge read wl_low edge gap} { dict get $timing $name }]]
    puts "load: the extracted wiring of 16 leaves and the precharge on each RBL, no capacitor added"
    lassign [judge [file join $dir read.txt] $vdd] figures notes
    foreach note $notes { puts $note }
    dict for {name value} $figures {
        gadsel::bench::figure $name $value
    }
}

# Sourced by the tests and the CACE evaluation, which call the procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} return

gadsel::bench::main read read::run $argv
