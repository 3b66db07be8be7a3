# ----------------------------------------------------------------------------
# truth.tcl  Table 1 copy and sequence of the truth bench
# ----------------------------------------------------------------------------
# The testbench takes its sources from the sequence below, and the judge in
# benches/truth.tcl takes its sample times from the same sequence. Neither
# reads an expected level from the mode map.

namespace eval gadsel::truth {
    variable lines {WL WWL RWL WBL RBL}
    variable modes {hold write0 write1 read}

    # Table 1 of Single-ended, robust 8T SRAM cell for low-voltage
    # operation, in the row order of the reference
    variable table {
        line  hold  write0  write1  read
        WWL   0     1       1       0
        WBL   0     0       1       0
        RWL   0     0       0       1
        RBL   1     1       1       1
        WL    1     0       0       0
    }

    # Level pass, then the data pass from the 1 that the level pass leaves
    # with its write of 1 and read
    variable level_pass {hold write0 write1 read}
    variable data_pass  {write0 hold read write1 hold read}
    variable data_start 1

    # The case of WE falling before WWL at the end of a write of 1
    variable we_early 1e-9

    # Sources of the testbench: row lines, driver and precharge inputs, the
    # control of the forcing switches and the forcing level of each line
    variable sources {wl wwl rwl d we pchb force f_wl f_wwl f_rwl f_wbl f_rbl}

    # Sequence under construction
    variable cursor
    variable params
    variable state
    variable points
    variable marks
    variable bit
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# The bench's copy as a dict mode -> line -> level
proc gadsel::truth::expected {} {
    variable table
    variable lines
    variable modes
    set rows [lmap row [split [string trim $table] \n] { string trim $row }]
    set header [lindex $rows 0]
    if {[lrange $header 1 end] ne $modes} {
        error "truth: the table's modes are '[lrange $header 1 end]', not '$modes'"
    }
    set found {}
    foreach row [lrange $rows 1 end] {
        set line [lindex $row 0]
        if {$line ni $lines || [llength $row] != [llength $modes] + 1} {
            error "truth: the table row '$row' is not a line and [llength $modes] levels"
        }
        if {[dict exists $found hold $line]} { error "truth: the table holds $line twice" }
        foreach mode $modes level [lrange $row 1 end] {
            if {$level ni {0 1}} { error "truth: $line in $mode is '$level', not 0 or 1" }
            dict set found $mode $line $level
        }
    }
    foreach line $lines {
        if {![dict exists $found hold $line]} { error "truth: the table has no line $line" }
    }
    return $found
}

# Rail of a line at a level: 0, vdd, or vddh for a high WWL
proc gadsel::truth::rail {line level} {
    if {!$level} { return 0 }
    expr {$line eq "WWL" ? "vddh" : "vdd"}
}

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------
# Every time is a parameter, the one before it plus a sum of terms (t_edge,
# -t_gap, 0.5*t_edge). A change of sources always takes one edge, whether a
# level moves or not, so the times do not depend on any level.

proc gadsel::truth::define {terms} {
    variable cursor
    variable params
    set name ev[expr {[llength $params] + 1}]
    lappend params [list $name $cursor $terms]
    return $name
}

proc gadsel::truth::wait {args} {
    variable cursor
    set cursor [define $args]
}

# Each source given takes its level of the mode given, {read before} for
# PCHB ahead of a read
proc gadsel::truth::change {args} {
    variable cursor
    variable state
    variable points
    set start $cursor
    set cursor [define t_edge]
    foreach {source level} $args {
        if {$source ni $gadsel::truth::sources} { error "truth: no source $source" }
        if {[dict get $state $source] ne $level} {
            dict lappend points $source [list $start [dict get $state $source]] [list $cursor $level]
            dict set state $source $level
        }
    }
}

# A time after the cursor that leaves the cursor where it is
proc gadsel::truth::offset {args} {
    define $args
}

proc gadsel::truth::mark {kind details {at {}}} {
    variable marks
    if {$at eq {}} { set at $gadsel::truth::cursor }
    lappend marks [dict create kind $kind time $at {*}$details]
}

# The end of the forcing in the level pass. The mode's first edges have
# been made while the lines were forced, so each line then settles from the
# opposite level, and every line is sampled at the end of a precharge time.
proc gadsel::truth::release {} {
    wait t_gap
    change force 0
    wait t_precharge
}

proc gadsel::truth::hold_mode {pass} {
    variable bit
    if {$pass eq "level"} {
        release
        foreach line $gadsel::truth::lines { mark level [list mode hold line $line] }
    } else {
        wait t_settle
        mark bit [list step hold when after expect $bit]
    }
}

# A write in the order of the mode map's write order. A preset write sets
# a bit without a check before it. With early given, WE falls that long
# before WWL, against the write order, after a check that the bit is
# written.
proc gadsel::truth::write_mode {mode pass {early {}}} {
    variable bit
    set written [string index $mode end]
    if {$pass eq "data"} {
        if {$bit == $written} {
            error "truth: $mode would start from the $bit that it writes"
        }
        mark bit [list step $mode when before expect $bit]
    }
    foreach edge [gadsel::modes::order] {
        switch -- $edge {
            {WL fall}     { change wl $mode rwl $mode; wait t_gap }
            {WBL set}     {
                change d $mode we $mode pchb $mode
                if {$pass eq "level"} { wait t_gap } else { wait t_setup }
            }
            {WWL rise}    {
                change wwl $mode
                if {$pass eq "level"} {
                    release
                    foreach line $gadsel::truth::lines { mark level [list mode $mode line $line] }
                }
                if {$early eq {}} {
                    wait t_write
                } else {
                    wait t_write -$early
                    mark bit [list step $mode when written expect $written]
                    change d hold we hold pchb hold
                    wait $early -t_edge
                }
            }
            {WWL fall}    { change wwl hold; wait t_gap }
            {WL rise}     { change wl hold rwl hold; wait t_gap }
            {WBL release} {
                if {$early eq {}} { change d hold we hold pchb hold }
                wait t_gap
            }
            default       { error "truth: no step for the edge '$edge'" }
        }
    }
    wait t_settle
    if {$pass ne "level"} {
        set bit $written
        mark bit [list step $mode when after expect $bit]
    }
}

# A precharge, then WL low and an RWL pulse. The read is judged at the read
# time after RWL crosses half its swing, as the read bench times it, against
# the level of RBL at the end of the precharge.
proc gadsel::truth::read_mode {pass} {
    variable bit
    change d read we read pchb {read before}
    if {$pass eq "level"} {
        release
        mark level {mode read line RBL}
    } else {
        wait t_precharge
        mark reference {step read}
    }
    change pchb read
    wait t_gap
    change wl read rwl read wwl read
    set sample [offset t_read -0.5*t_edge]
    if {$pass eq "level"} {
        foreach line {WL WWL RWL WBL} { mark level [list mode read line $line] $sample }
    } else {
        mark read [list step read expect $bit] $sample
    }
    wait t_read -0.5*t_edge t_gap
    change rwl hold wwl hold
    wait t_gap
    change wl hold
    wait t_gap
    change pchb hold d hold we hold
    wait t_settle
    if {$pass eq "data"} { mark bit [list step read when after expect $bit] }
}

proc gadsel::truth::run {mode pass} {
    switch -glob -- $mode {
        hold    { hold_mode $pass }
        write?  { write_mode $mode $pass }
        read    { read_mode $pass }
        default { error "truth: no mode $mode" }
    }
}

# The whole sequence of a case as {params points marks}: truth, the level
# and data passes, or we_hold, the case of WE falling early. params is a
# list of {name after terms}, points a dict source -> {time level} pairs
# after the first level, and marks a list of dicts with kind and time.
proc gadsel::truth::sequence {{case truth}} {
    variable cursor
    variable params
    variable state
    variable points
    variable marks
    variable bit
    variable sources
    variable level_pass
    variable data_pass
    variable data_start
    set cursor ev0
    set params {}
    set points {}
    set marks {}
    set state {}
    foreach source $sources {
        dict set state $source [expr {$source eq "force" ? 0 : "hold"}]
    }

    wait t_settle
    switch -- $case {
        truth {
            foreach mode $level_pass {
                if {$mode ni $gadsel::truth::modes} { error "truth: no mode $mode" }
                change f_wl $mode f_wwl $mode f_rwl $mode f_wbl $mode f_rbl $mode
                change force 1
                mark force {}
                run $mode level
                wait t_settle
            }
            set bit $data_start
            foreach mode $data_pass {
                run $mode data
            }
        }
        we_hold {
            variable we_early
            write_mode write0 preset
            write_mode write1 data $we_early
        }
        default { error "truth: no case $case" }
    }
    wait t_gap
    mark stop {}
    wait t_gap
    list $params $points $marks
}

# ----------------------------------------------------------------------------
# Times
# ----------------------------------------------------------------------------

# Value of each time at a supply, from the timing of lib/timing.tcl
proc gadsel::truth::times {vdd {case truth}} {
    lassign [sequence $case] params
    set values [dict create ev0 0.0]
    dict for {name value} [gadsel::timing::at $vdd] { dict set values t_$name $value }
    foreach param $params {
        lassign $param name after terms
        set sum [dict get $values $after]
        foreach term $terms {
            if {[regexp {^(-?)(?:([0-9.]+)\*)?(t_[a-z_]+)$} $term -> sign scale base]} {
                if {$scale eq {}} { set scale 1 }
                set value [expr {$scale * [dict get $values $base]}]
            } elseif {[regexp {^(-?)([0-9.]+(?:e-?[0-9]+)?)$} $term -> sign value]} {
            } else {
                error "truth: the term '$term' is not a time"
            }
            set sum [expr {$sum + ($sign eq "-" ? -1 : 1) * $value}]
        }
        dict set values $name $sum
    }
    return $values
}

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

# .param lines of the sequence
proc gadsel::truth::spice_times {{case truth}} {
    lassign [sequence $case] params
    set text [list ".param ev0 = 0"]
    foreach param $params {
        lassign $param name after terms
        set sum $after
        foreach term $terms {
            append sum [expr {[string index $term 0] eq "-" ? " - [string range $term 1 end]" : " + $term"}]
        }
        lappend text ".param $name = {$sum}"
    }
    lappend text ".param t_end = {[lindex $params end 0]}"
    join $text \n
}

# Rail of a source at a symbolic level. Row lines and the driver and
# precharge inputs take the mode map, the forcing levels the opposite of the
# bench's table.
proc gadsel::truth::source_rail {source level} {
    switch -- $source {
        wl - wwl - rwl {
            set line [string toupper $source]
            return [rail $line [gadsel::modes::level $level $line]]
        }
        d - we {
            set name [string toupper $source]
            return [expr {[dict get [gadsel::modes::controls $level] $name] ? "vdd" : 0}]
        }
        pchb {
            set name [expr {[llength $level] == 2 ? "PCHB_before" : "PCHB"}]
            return [expr {[dict get [gadsel::modes::controls [lindex $level 0]] $name] ? "vdd" : 0}]
        }
        force {
            return [expr {$level ? "1" : 0}]
        }
        default {
            set line [string toupper [string range $source 2 end]]
            return [rail $line [expr {![dict get [expected] $level $line]}]]
        }
    }
}

proc gadsel::truth::spice_level {rail} {
    expr {$rail in {vdd vddh} ? "\{$rail\}" : $rail}
}

# PWL of one source
proc gadsel::truth::pwl {source {case truth}} {
    lassign [sequence $case] - points
    if {$source ni $gadsel::truth::sources} { error "truth: no source $source" }
    set first [expr {$source eq "force" ? 0 : "hold"}]
    set text "pwl(0 [spice_level [source_rail $source $first]]"
    if {[dict exists $points $source]} {
        foreach point [dict get $points $source] {
            lassign $point at level
            append text " \{$at\} [spice_level [source_rail $source $level]]"
        }
    }
    append text ")"
}
