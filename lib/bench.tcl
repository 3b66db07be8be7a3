# ----------------------------------------------------------------------------
# bench.tcl  Decks, cell copies and figures of the command benches
# ----------------------------------------------------------------------------

namespace eval gadsel::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Solver settings of the hold and leak benches
    # Leakage at -40 C is femtoamperes, so the defaults (abstol 1 pA, gmin
    # 1 pS across every junction) would swamp it. Both are set far below the
    # smallest device current the benches read, and a run with both ten times
    # tighter must give the same figures (doc/hold.rst, Section 3).
    variable solver {abstol 1e-15 gmin 1e-16}
}

source [file join $gadsel::bench::root lib modes.tcl]
source [file join $gadsel::bench::root lib extract.tcl]

# ----------------------------------------------------------------------------
# Run environment
# ----------------------------------------------------------------------------

proc gadsel::bench::environment {names} {
    set found {}
    foreach name $names {
        set key SIGNOFF_$name
        if {![info exists ::env($key)] || [string trim $::env($key)] eq {}} {
            error "bench: $key is not set"
        }
        dict set found $name $::env($key)
    }
    return $found
}

# A finite number; Tcl reads nan and inf as doubles too
proc gadsel::bench::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc gadsel::bench::number {name value} {
    if {![finite $value]} {
        error "bench: $name is $value, which is not a number"
    }
    return [expr {double($value)}]
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

proc gadsel::bench::slurp {path} {
    if {![file readable $path]} {
        error "bench: no file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The subcircuit of cell as a copy named name, with the inner nets of nets
# added to its ports. Every line of the cell must be one that the reader of
# lib/extract.tcl takes whole, and is then copied unchanged.
proc gadsel::bench::probe {netlist cell name nets} {
    set copy {}
    set inside 0
    set used {}
    foreach {number line} [gadsel::extract::lines [slurp $netlist]] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            if {[llength $copy]} { error "bench: $netlist holds $cell twice" }
            foreach net $nets {
                if {[lsearch -nocase -exact $ports $net] >= 0} {
                    error "bench: $net is already a port of $cell"
                }
            }
            set inside 1
            lappend copy ".subckt $name $ports [join $nets { }]"
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase "^\\.ends" $line]} {
            lappend copy ".ends $name"
            set inside 0
            continue
        }
        set entry [gadsel::extract::parse $netlist $number $line]
        if {[dict exists $entry nets]} {
            foreach net [dict get $entry nets] { dict set used [string tolower $net] 1 }
        }
        lappend copy $line
    }
    if {![llength $copy]} {
        error "bench: $netlist holds no subcircuit $cell"
    }
    if {$inside} {
        error "bench: $cell in $netlist has no .ends"
    }
    foreach net $nets {
        if {![dict exists $used [string tolower $net]]} {
            error "bench: $cell in $netlist has no net $net"
        }
    }
    return [join $copy \n]
}

# Devices of a subcircuit copy, as the names ngspice gives their models
proc gadsel::bench::devices {subcircuit instance} {
    set found {}
    foreach line [split $subcircuit \n] {
        if {[regexp -nocase {^(x\S+)\s.*\s(sky130_fd_pr__[np]fet_01v8)\s} $line -> name model]} {
            lappend found "@m.$instance.[string tolower $name].m$model"
        }
    }
    if {![llength $found]} {
        error "bench: the copy holds no device"
    }
    return $found
}

# The circuit of an xschem testbench netlist, without its title, its code
# blocks (the CACE datasheet's models, cell and control) and its end
proc gadsel::bench::testbench {path} {
    set body {}
    set code 0
    set first 1
    foreach line [split [slurp $path] \n] {
        if {$first} { set first 0; continue }
        if {[regexp {^\*\*\*\* begin user architecture code} $line]} { incr code; continue }
        if {[regexp {^\*\*\*\* end user architecture code} $line]} { incr code -1; continue }
        if {$code || [string trim $line] eq {} || [regexp -nocase {^\s*\.end\s*$} $line] || [regexp {^\*} $line]} continue
        if {[regexp -nocase {^\s*\.(control|endc|lib|include|temp)} $line]} {
            error "bench: $path holds $line outside a code block"
        }
        lappend body $line
    }
    if {$code} {
        error "bench: $path has a code block with no end"
    }
    if {[lsearch -regexp $body {^[vV]}] < 0} {
        error "bench: $path holds no source"
    }
    return [join $body \n]
}

proc gadsel::bench::options {{tighten 1}} {
    variable solver
    set words {}
    dict for {name value} $solver {
        if {$name in {abstol gmin}} { set value [format %.3g [expr {$value / $tighten}]] }
        lappend words $name=$value
    }
    return ".option [join $words { }]"
}

# The same settings in words, for a bench's output, which signoff reads
# for figures wherever a name is followed by an equals sign
proc gadsel::bench::settings {{tighten 1}} {
    string map {= " "} [string range [options $tighten] [string length ".option "] end]
}

# ----------------------------------------------------------------------------
# Kit header
# ----------------------------------------------------------------------------
# For decks that signoff does not write: the studies. A bench run takes its
# models from signoff's header.spice instead.

# The kit's combined library under PDK_ROOT
proc gadsel::bench::library {} {
    if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq {}} {
        error "bench: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "bench: PDK_ROOT is $::env(PDK_ROOT), which holds no sky130A kit: $library is missing"
    }
    return $library
}

# Corners are the sections of the library, such as tt or tt_mm
proc gadsel::bench::header {corner temperature {tighten 1}} {
    set library [library]
    set corners [lmap {line name} [regexp -all -inline -line -nocase {^\s*\.lib\s+(\S+)\s*$} [slurp $library]] { set name }]
    if {$corner ni $corners} {
        error "bench: $library has no corner '$corner', only [join $corners {, }]"
    }
    if {![finite $temperature]} {
        error "bench: temperature '$temperature' is not a number"
    }
    if {![finite $tighten] || $tighten < 1} {
        error "bench: tighten '$tighten' is not a number of 1 or more"
    }
    join [list ".lib $library $corner" ".temp $temperature" [options $tighten]] \n
}

proc gadsel::bench::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# The deck of one run in dir: the models of header, the leaf of netlist
# copied with Q and QB brought out, and the circuit of an xschem testbench
# A bench may add options of its own, such as an integration method.
proc gadsel::bench::deck {name dir header netlist testbench tighten {extra {}}} {
    variable root
    set cell [probe $netlist gadsel_bit8t gadsel_bit8t_hold {q qb}]
    set body [testbench [file join $root build netlist $testbench.spice]]
    write [file join $dir .spiceinit] "set num_threads=1\nset wr_singlescale\nset wr_vecnames"
    set lines [list "* $name bench of gadsel_bit8t" ".include $header" $cell $body [options $tighten]]
    if {[llength $extra]} { lappend lines ".option [join $extra { }]" }
    return [write [file join $dir $name.sp] [join [concat $lines .end] \n]]
}

# A deck that signoff ran must hold the bench's solver settings and Gear's
# method, as the testbench states them
proc gadsel::bench::deck_settings {who path tighten} {
    set lines [lmap line [split [slurp $path] \n] { string trim $line }]
    foreach wanted [list [options $tighten] {.option method=gear}] {
        if {[lsearch -exact $lines $wanted] < 0} {
            error "$who: $path does not hold '$wanted'"
        }
    }
}

# ----------------------------------------------------------------------------
# Transient results
# ----------------------------------------------------------------------------
# who names the bench in messages.

# A wrdata file with a header of vector names, as {header rows}. Every row
# must hold count numbers, as the header does, and time must rise.
proc gadsel::bench::result {who path count} {
    if {![file readable $path]} {
        error "$who: no result file at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "$who: $path holds [llength $lines] lines, too few for a transient"
    }
    set header [lindex $lines 0]
    if {[llength $header] != $count} {
        error "$who: $path has the columns '$header', not $count"
    }
    set rows {}
    set last -inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $count} {
            error "$who: line $number of $path holds [llength $line] values, not $count"
        }
        foreach value $line {
            if {![finite $value]} {
                error "$who: line $number of $path holds $value, which is not a number"
            }
        }
        if {[lindex $line 0] < $last} {
            error "$who: time runs backwards at line $number of $path"
        }
        set last [lindex $line 0]
        lappend rows $line
    }
    list $header $rows
}

# A wrdata file whose header holds every name once, time first and the rest
# in any order, as {index rows} with index a dict from name to column
proc gadsel::bench::columns {who path names} {
    lassign [result $who $path [llength $names]] header rows
    if {[lsort $header] ne [lsort $names] || [lindex $header 0] ne "time"} {
        error "$who: $path has the columns '$header', not [join $names { }]"
    }
    set index {}
    foreach name $header position [lsearch -all $header *] { dict set index $name $position }
    list $index $rows
}

# Linear interpolation of column index at time
proc gadsel::bench::at {who rows index time} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$time < $first || $time > $last} {
        error "$who: time $time is outside the transient ($first to $last)"
    }
    # First row at or after time, by bisection
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] >= $time} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    set row [lindex $rows $low]
    set t [lindex $row 0]
    if {$low == 0 || $t == $time} { return [lindex $row $index] }
    set previous [lindex $rows $low-1]
    set t0 [lindex $previous 0]
    if {$t == $t0} { return [lindex $row $index] }
    set v0 [lindex $previous $index]
    set v1 [lindex $row $index]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t - $t0)}
}

# Times at which column crosses level in direction (rise or fall),
# interpolated between the simulator's points
proc gadsel::bench::crossings {rows column level direction} {
    if {$direction ni {rise fall}} {
        error "bench: a crossing is a rise or a fall, not '$direction'"
    }
    set found {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous t0 v0
            set up [expr {$v0 < $level && $v >= $level}]
            set down [expr {$v0 > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$v == $v0 ? $t : $t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    return $found
}

# Whether {q qb} lies on the side of bit, each node at least side times the
# supply past VDD/2
proc gadsel::bench::stored {bit levels vdd side} {
    lassign $levels q qb
    set high [expr {(0.5 + $side) * $vdd}]
    set low  [expr {(0.5 - $side) * $vdd}]
    if {$bit} {
        return [expr {$q >= $high && $qb <= $low}]
    }
    expr {$q <= $low && $qb >= $high}
}

# ----------------------------------------------------------------------------
# Line levels
# ----------------------------------------------------------------------------
# Each line of the leaf has a source named after it (vwl for WL) in the
# hold, leak and write testbenches.

proc gadsel::bench::source_of {line} {
    string cat v [string tolower $line]
}

proc gadsel::bench::mode_levels {mode vdd {vddh {}}} {
    foreach line $gadsel::modes::lines {
        gadsel::ngspice::command "alter [source_of $line] dc = [gadsel::modes::volts $mode $line $vdd $vddh]"
    }
}

proc gadsel::bench::hold_levels {vdd {vddh {}}} {
    gadsel::ngspice::command "alter vvdd dc = $vdd"
    mode_levels hold $vdd $vddh
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# A bench takes -tighten N (N of 1 or more), which divides abstol and gmin,
# and ends non-zero on any error, as signoff needs of a failed run.

proc gadsel::bench::main {name run arguments {usage {[-tighten N]}}} {
    set tighten 1
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-tighten"
            && [finite [lindex $arguments 1]] && [lindex $arguments 1] >= 1} {
        set tighten [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        puts stderr "usage: tclsh benches/$name.tcl $usage"
        exit 2
    }
    if {[catch {{*}$run $tighten} message]} {
        # The deck benches judge files and run no ngspice of their own
        if {[info commands gadsel::ngspice::stop] ne {}} { gadsel::ngspice::stop }
        puts stderr "$name: $message"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc gadsel::bench::figure {name value {digits 4}} {
    if {![finite $value]} {
        error "bench: figure $name is $value, which is not a number"
    }
    puts [format "%s = %.*g" $name $digits $value]
}
