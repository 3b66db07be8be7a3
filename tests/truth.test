# ----------------------------------------------------------------------------
# truth.test  Truth bench judging, sequence, netlist, faults, hand check
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
set argv0 tests
source [file join $gadsel::test::root benches truth.tcl]
source [file join $gadsel::test::root benches we_hold.tcl]

# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------
# A truth.txt holds flat rows around every sample time of the sequence at
# 1.8 V with VDDH at 1.98 V. Each line stands at the rail of its table level
# where the level pass samples it, Q and QB at the bit of each data check,
# and RBL falls by the whole supply in a read of 1 and stays in a read of 0.

set vdd 1.8
set vddh 1.98

# The level pass samples hold 52.3 ns in: a settling time of 50 ns, two
# edges of 0.1 ns to set the forcing, a gap of 1 ns and an edge to release
# it, and a precharge time of 1 ns.

proc mark_values {mark} {
    set values {}
    switch -- [dict get $mark kind] {
        force { dict set values force 1.0 }
        level {
            set line [dict get $mark line]
            set level [dict get [gadsel::truth::expected] [dict get $mark mode] $line]
            set rail [expr {!$level ? 0.0 : $line eq "WWL" ? $::vddh : $::vdd}]
            dict set values [string tolower $line] $rail
        }
        bit {
            set bit [dict get $mark expect]
            dict set values xdut.q [expr {$bit ? $::vdd : 0.0}]
            dict set values xdut.qb [expr {$bit ? 0.0 : $::vdd}]
        }
        reference { dict set values rbl $::vdd }
        read { dict set values rbl [expr {[dict get $mark expect] ? 0.0 : $::vdd}] }
    }
    return $values
}

# Marks selected by kind and details, in order
proc marks_of {kind args} {
    lassign [gadsel::truth::sequence] - - marks
    set found {}
    foreach mark $marks {
        if {[dict get $mark kind] ne $kind} continue
        set match 1
        foreach {key value} $args {
            if {![dict exists $mark $key] || [dict get $mark $key] ne $value} { set match 0 }
        }
        if {$match} { lappend found $mark }
    }
    return $found
}

# A truth.txt in a scratch folder. changes is a list of {mark column volts},
# a mark from marks_of, and order gives the column order.
proc truth_file {{changes {}} {order {}}} {
    set columns $truth::columns
    if {$order ne {}} { set columns $order }
    lassign [gadsel::truth::sequence] - - marks
    set times [gadsel::truth::times $::vdd]
    set state [dict create force 0.0 wl $::vdd wwl 0.0 rwl 0.0 wbl 0.0 rbl $::vdd \
        xdut.q $::vdd xdut.qb 0.0 d 0.0 we 0.0 pchb 0.0]
    set rows {}
    set previous {}
    foreach mark $marks {
        set time [dict get $times [dict get $mark time]]
        if {$time != $previous} { dict set state force 0.0 }
        set state [dict merge $state [mark_values $mark]]
        foreach change $changes {
            lassign $change selected column volts
            if {$selected eq $mark} { dict set state $column $volts }
        }
        if {$time == $previous} { set rows [lrange $rows 0 end-1] }
        lappend rows [list $time $state]
        set previous $time
    }
    set lines [list [join $columns { }]]
    set last -1
    foreach row $rows {
        lassign $row time state
        foreach at [list [expr {$time - 1e-13}] $time [expr {$time + 1e-13}]] {
            if {$at <= $last} continue
            set values [lmap column [lrange $columns 1 end] { dict get $state $column }]
            lappend lines [join [concat [format %.12e $at] $values] { }]
            set last $at
        }
    }
    set dir [gadsel::test::scratch]
    set path [file join $dir truth.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc judged {path} {
    lassign [truth::judge $path $::vdd $::vddh] figures notes
    list [dict get $figures errors] [dict get $figures levels_checked] [dict get $figures data_checked] $notes
}

test truth-good {a transient at the table's levels and bits has no error} -body {
    judged [truth_file]
} -result {0 20 10 {}}

test truth-columns-order {the columns may come in any order after time} -body {
    judged [truth_file {} [concat time [lreverse [lrange $truth::columns 1 end]]]]
} -result {0 20 10 {}}

test truth-level-low {a line low where the table holds 1 is an error} -body {
    judged [truth_file [list [list [lindex [marks_of level mode hold line WL] 0] wl 0.0]]]
} -result {1 20 10 {{mismatch: WL in hold is 0 V at 5.23e-08 s, and the table holds 1}}}

test truth-level-high {a line high where the table holds 0 is an error} -body {
    judged [truth_file [list [list [lindex [marks_of level mode hold line RWL] 0] rwl 1.8]]]
} -result {1 20 10 {{mismatch: RWL in hold is 1.8 V at 5.23e-08 s, and the table holds 0}}}

test truth-level-limit {a line 1 mV past a tenth of VDD from its rail is an error, 1 mV inside is not} -body {
    set mark [lindex [marks_of level mode read line WBL] 0]
    list [lindex [judged [truth_file [list [list $mark wbl 0.181]]]] 0] \
        [lindex [judged [truth_file [list [list $mark wbl 0.179]]]] 0]
} -result {1 0}

test truth-wwl-vddh {WWL high is judged against VDDH, not VDD} -body {
    set mark [lindex [marks_of level mode write1 line WWL] 0]
    list [lindex [judged [truth_file [list [list $mark wwl 1.799]]]] 0] \
        [lindex [judged [truth_file [list [list $mark wwl 1.801]]]] 0]
} -result {1 0}

test truth-rbl-precharge {RBL short of its precharge level in a read is an error} -body {
    judged [truth_file [list [list [lindex [marks_of level mode read line RBL] 0] rbl 1.6]]]
} -match glob -result {1 20 10 {{mismatch: RBL in read is 1.6 V at * s, and the table holds 1}}}

test truth-start-unconfirmed {a write that does not start from the opposite bit counts as an error} -body {
    set mark [lindex [marks_of bit step write0 when before] 0]
    judged [truth_file [list [list $mark xdut.q 0.0] [list $mark xdut.qb 1.8]]]
} -match glob -result {1 20 10 {{mismatch: write0 at * s does not start from a stored 1 (found 0)}}}

test truth-bit-unclear {a bit with Q and QB near the middle is neither value} -body {
    set mark [lindex [marks_of bit step hold when after expect 1] 0]
    judged [truth_file [list [list $mark xdut.q 0.9] [list $mark xdut.qb 0.9]]]
} -match glob -result {1 20 10 {{mismatch: the stored bit after hold at * s is none, not 1}}}

test truth-read-limit {a read of 1 needs a drop of 150 mV, a read of 0 less} -body {
    set one [lindex [marks_of read expect 1] 0]
    set zero [lindex [marks_of read expect 0] 0]
    list [lindex [judged [truth_file [list [list $one rbl 1.651]]]] 0] \
        [lindex [judged [truth_file [list [list $one rbl 1.649]]]] 0] \
        [lindex [judged [truth_file [list [list $zero rbl 1.649]]]] 0] \
        [lindex [judged [truth_file [list [list $zero rbl 1.651]]]] 0]
} -result {1 0 1 0}

test truth-read-figures {the smallest drop of a read of 1 and the largest of a read of 0} -body {
    set zero [lindex [marks_of read expect 0] 0]
    lassign [truth::judge [truth_file [list [list $zero rbl 1.7]]] $vdd $vddh] figures
    list [format %.4g [dict get $figures read1_drop_mv]] [format %.4g [dict get $figures read0_drop_mv]]
} -result {1800 100}

test truth-level-worst {the largest distance of a matching line is reported, in either order} -body {
    set hold [lindex [marks_of level mode hold line WL] 0]
    set read [lindex [marks_of level mode read line RWL] 0]
    set found {}
    foreach pair {{1.75 1.77} {1.77 1.75}} {
        lassign $pair first second
        lassign [truth::judge [truth_file [list [list $hold wl $first] [list $read rwl $second]]] $vdd $vddh] figures
        lappend found [format %.4g [dict get $figures level_worst_mv]]
    }
    set found
} -result {50 50}

test truth-forcing-stale {forcing switches that do not follow the sequence are refused} -body {
    set mark [lindex [marks_of force] 1]
    truth::judge [truth_file [list [list $mark force 0.0]]] $vdd $vddh
} -returnCodes error -match glob -result {truth: the forcing switches are open at * s, against the sequence of lib/truth.tcl}

test truth-missing {a missing result file fails} -body {
    truth::judge [file join [gadsel::test::scratch] truth.txt] $vdd $vddh
} -returnCodes error -match glob -result {truth: no result file at *}

test truth-garbled {a garbled value fails} -body {
    set path [truth_file]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub {(\n\S+ \S+ )\S+} $text {\1abc}]
    close $handle
    truth::judge $path $vdd $vddh
} -returnCodes error -match glob -result {truth: line 2 of * holds abc, which is not a number}

test truth-cut {a transient that ends before the sequence fails} -body {
    set path [truth_file]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [lrange $lines 0 end-3] \n]
    close $handle
    truth::judge $path $vdd $vddh
} -returnCodes error -match glob -result {truth: * ends at * s, before the sequence ends at * s}

test truth-column-missing {a missing column fails} -body {
    truth::judge [truth_file {} [lrange $truth::columns 0 end-1]] $vdd $vddh
} -returnCodes error -match glob -result {truth: * has the columns '*', not 12}

test truth-deck-settings {a deck without the bench's solver settings fails} -body {
    set path [file join [gadsel::test::scratch] run.sp]
    set handle [open $path w]
    puts $handle "* deck\n.option abstol=1e-15 gmin=1e-16\n.end"
    close $handle
    gadsel::bench::deck_settings truth $path 1
} -returnCodes error -match glob -result {truth: * does not hold '.option method=gear'}

test truth-supply {a supply that is not a positive number is refused} -body {
    list [catch {truth::judge [truth_file] $vdd abc} message] $message
} -result {1 {truth: VDDH is 'abc', not a positive supply}}

# ----------------------------------------------------------------------------
# WE falling early
# ----------------------------------------------------------------------------
# A we_hold.txt with Q and QB at the bits given for the checks before the
# write of 1, when WE falls, and after the write

proc we_hold_file {before written after} {
    lassign [gadsel::truth::sequence we_hold] - - marks
    set times [gadsel::truth::times 1.8 we_hold]
    set bits {}
    foreach mark $marks {
        set time [dict get $times [dict get $mark time]]
        if {![dict exists $bits $time]} { dict set bits $time 0 }
        if {[dict get $mark kind] eq "bit" && [dict get $mark step] eq "write1"} {
            dict set bits $time [set [dict get $mark when]]
        }
    }
    set lines [list [join $we_hold::columns { }]]
    dict for {time bit} $bits {
        foreach at [list [expr {$time - 1e-13}] $time [expr {$time + 1e-13}]] {
            set q [expr {$bit ? 1.8 : 0.0}]
            set qb [expr {$bit ? 0.0 : 1.8}]
            lappend lines [format "%.12e 1.8 0 0 0 1.8 %s %s 0 0 0" $at $q $qb]
        }
    }
    set path [file join [gadsel::test::scratch] we_hold.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test we-hold-lost {a 1 that is gone after the write counts as lost, a kept one does not} -body {
    list [dict get [we_hold::judge [we_hold_file 0 1 0] 1.8] lost] [dict get [we_hold::judge [we_hold_file 0 1 1] 1.8] lost]
} -result {1 0}

test we-hold-premise {the case is refused unless it starts from 0 and has written 1 when WE falls} -body {
    list [catch {we_hold::judge [we_hold_file 1 1 0] 1.8} one] $one [catch {we_hold::judge [we_hold_file 0 0 0] 1.8} two] $two
} -result {1 {we_hold: the write of 1 starts from 1, not 0} 1 {we_hold: the bit is 0, not 1, when WE falls}}

test we-hold-missing {a missing result file fails} -body {
    we_hold::judge [file join [gadsel::test::scratch] we_hold.txt] 1.8
} -returnCodes error -match glob -result {truth: no result file at *}

test we-hold-edges {in the write of 1, WE starts to fall 1 ns before WWL} -body {
    set times [gadsel::truth::times 1.8 we_hold]
    lassign [gadsel::truth::sequence we_hold] - points
    set falls {}
    foreach source {we wwl} {
        foreach {start end} [dict get $points $source] {
            if {[lindex $end 1] eq "hold"} { dict set falls $source [dict get $times [lindex $start 0]] }
        }
    }
    format %.4g [expr {[dict get $falls wwl] - [dict get $falls we]}]
} -result 1e-09

# ----------------------------------------------------------------------------
# Table and sequence
# ----------------------------------------------------------------------------

test table-copy {the bench's copy and the mode map hold the same levels} -body {
    set copy [gadsel::truth::expected]
    set found {}
    foreach mode $gadsel::modes::modes {
        foreach line $gadsel::modes::lines {
            if {[dict get $copy $mode $line] != [gadsel::modes::level $mode $line]} { lappend found $line/$mode }
        }
    }
    set found
} -result {}

test table-refused {a copy with a bad level or a missing line is refused} -body {
    set saved $gadsel::truth::table
    set found {}
    foreach table {
        "line hold write0 write1 read\nWL 1 0 0 2\nWWL 0 1 1 0\nRWL 0 0 0 1\nWBL 0 0 1 0\nRBL 1 1 1 1"
        "line hold write0 write1 read\nWL 1 0 0 0\nWWL 0 1 1 0\nRWL 0 0 0 1\nWBL 0 0 1 0"
        "line hold write1 write0 read\nWL 1 0 0 0\nWWL 0 1 1 0\nRWL 0 0 0 1\nWBL 0 0 1 0\nRBL 1 1 1 1"
        "line hold write0 write1 read\nWL 1 0 0 0\nWWL 0 1 1 0\nRWL 0 0 0 1\nWL 0 0 1 0\nRBL 1 1 1 1"
    } {
        set gadsel::truth::table $table
        catch {gadsel::truth::expected} message
        lappend found $message
    }
    set gadsel::truth::table $saved
    set found
} -result {{truth: WL in read is '2', not 0 or 1} {truth: the table has no line RBL} {truth: the table's modes are 'hold write1 write0 read', not 'hold write0 write1 read'} {truth: the table holds WL twice}}

test sequence-start-refused {a data pass whose write starts from the bit it writes is refused} -body {
    set saved $gadsel::truth::data_pass
    set gadsel::truth::data_pass {write1 hold read write0 hold read}
    set status [catch {gadsel::truth::sequence} message]
    set gadsel::truth::data_pass $saved
    list $status $message
} -result {1 {truth: write1 would start from the 1 that it writes}}

test sequence-data-covers {the data pass writes each bit from the other and holds and reads both} -body {
    set found {}
    foreach mark [marks_of bit when before] {
        lappend found [dict get $mark step]:[dict get $mark expect]
    }
    foreach mark [marks_of bit when after] {
        lappend found [dict get $mark step]>[dict get $mark expect]
    }
    foreach mark [marks_of read] { lappend found read=[dict get $mark expect] }
    lsort $found
} -result {hold>0 hold>1 read=0 read=1 read>0 read>1 write0:1 write0>0 write1:0 write1>1}

test sequence-levels {the level pass samples every line in every mode once} -body {
    llength [lsort -unique [lmap mark [marks_of level] { list [dict get $mark mode] [dict get $mark line] }]]
} -result 20

# Every stretch with WL and WWL both low, from the map's levels, stays within
# the WL-low limit of lib/timing.tcl
test sequence-wl-low {no bit floats longer than the WL-low limit} -body {
    set found {}
    foreach supply {0.7 1.8} {
        set times [gadsel::truth::times $supply]
        lassign [gadsel::truth::sequence] - points
        set events {}
        foreach source {wl wwl} {
            set level [gadsel::modes::level hold [string toupper $source]]
            foreach point [dict get $points $source] {
                lassign $point at mode
                lappend events [list [dict get $times $at] $source [gadsel::modes::level $mode [string toupper $source]]]
            }
        }
        set state {wl 1 wwl 0}
        set since {}
        set longest 0.0
        foreach event [lsort -real -index 0 $events] {
            lassign $event time source level
            dict set state $source $level
            set floating [expr {![dict get $state wl] && ![dict get $state wwl]}]
            if {$floating && $since eq {}} { set since $time }
            if {!$floating && $since ne {}} {
                set longest [expr {max($longest, $time - $since)}]
                set since {}
            }
        }
        lappend found [expr {$longest > 0 && $longest < [gadsel::timing::get $supply wl_low]}]
    }
    set found
} -result {1 1}

test sequence-read-time {a read of the data pass is judged at the read time after RWL crosses half its swing} -body {
    set times [gadsel::truth::times 0.7]
    lassign [gadsel::truth::sequence] - points
    set mark [lindex [marks_of read] 0]
    set rise {}
    foreach {start end} [dict get $points rwl] {
        lassign $start at
        if {[dict get $times $at] < [dict get $times [dict get $mark time]]} { set rise $at }
    }
    set middle [expr {[dict get $times $rise] + 0.5 * [gadsel::timing::get 0.7 edge]}]
    format %.6g [expr {[dict get $times [dict get $mark time]] - $middle}]
} -result 1e-05

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc truth_deck {modes} {
    set dir [gadsel::test::scratch]
    set saved [expr {[info exists ::env(GADSEL_MODES)] ? $::env(GADSEL_MODES) : {}}]
    set ::env(GADSEL_MODES) $modes
    set here [pwd]
    cd $gadsel::test::root
    catch {exec xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl {set undo_type memory; set gadsel_deck 1} \
        -o $dir -N deck.spice xschem/gadsel_truth_tb.sch 2>@1} output
    cd $here
    set ::env(GADSEL_MODES) $saved
    set path [file join $dir deck.spice]
    if {![file exists $path]} { error "no deck: $output" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    # Continuation lines joined
    regsub -all {\n\+} $text { } text
    return $text
}

proc source_line {text name} {
    foreach line [split $text \n] {
        if {[lindex [split $line] 0] eq $name} { return $line }
    }
    return {}
}

test netlist-map {an inverted map entry moves the line's source and leaves the forcing source} -body {
    set good [truth_deck {}]
    set dir [gadsel::test::scratch]
    set handle [open [file join $gadsel::test::root tests faults truth_wl_hold.patch]]
    set patch [read $handle]
    close $handle
    file mkdir [file join $dir lib]
    file copy [file join $gadsel::test::root lib modes.tcl] [file join $dir lib modes.tcl]
    exec patch -p1 -s -d $dir << $patch
    set bad [truth_deck [file join $dir lib modes.tcl]]
    list [string match "vwl wl_drive 0 pwl(0 {vdd} *" [source_line $good vwl]] \
        [string match "vwl wl_drive 0 pwl(0 0 *" [source_line $bad vwl]] \
        [expr {[source_line $good vf_wl] eq [source_line $bad vf_wl]}] \
        [expr {[source_line $good vrwl] eq [source_line $bad vrwl]}]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

test faults-patches {the committed truth patches are those that truth_modes.tcl writes} -body {
    set dir [gadsel::test::scratch]
    cd $gadsel::test::root
    exec tclsh tests/faults/truth_modes.tcl $dir
    set found {}
    foreach path [lsort [glob [file join $dir truth_*.patch]]] {
        set name [file tail $path]
        set committed [file join $gadsel::test::root tests faults $name]
        if {![file exists $committed]} { lappend found "$name missing"; continue }
        set texts {}
        foreach file [list $path $committed] {
            set handle [open $file]
            lappend texts [read $handle]
            close $handle
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} { lappend found "$name differs" }
    }
    list [llength [glob [file join $dir truth_*.patch]]] $found
} -result {20 {}}

test faults-entries {signoff/gadsel.toml plants each truth patch on the truth_table row, rebuilding the deck only} -body {
    set handle [open [file join $gadsel::test::root signoff gadsel.toml]]
    set text [read $handle]
    close $handle
    set found 0
    foreach line $gadsel::modes::lines {
        foreach mode $gadsel::modes::modes {
            set name truth_[string tolower $line]_$mode
            set entry "\[\[fault\]\]\nname  = \"$name\"\npatch = \"tests/faults/$name.patch\"\nbuild = \"make build/deck/gadsel_truth_tb.spice\"\nfails = \"spec:truth_table\""
            if {[string first $entry $text] >= 0} { incr found }
        }
    }
    set found
} -result 20

# ----------------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------------
# signoff runs the truth bench at tt and 1.8 V. ngspice then runs the same
# deck again and measures every line at the judge's sample times with its
# own meas statements, which must agree with what the judge read from
# truth.txt within 1 mV.

test hand-check {ngspice's own measures agree with the judge's samples} -body {
    set dir [file join $gadsel::test::root build test-truth]
    file delete -force $dir
    cd $gadsel::test::root
    exec signoff sim signoff/gadsel.toml truth --corner tt --at vdd=1.8 --out $dir 2>@1
    set run [lindex [glob [file join $dir spec truth tt_vdd_1.8]] 0]
    lassign [truth::load [file join $run truth.txt]] index rows
    lassign [gadsel::truth::sequence] - - marks
    set times [gadsel::truth::times 1.8]
    set measures {}
    set wanted {}
    set count 0
    foreach mark $marks {
        if {[dict get $mark kind] ne "level"} continue
        set node [string tolower [dict get $mark line]]
        set time [dict get $times [dict get $mark time]]
        incr count
        lappend measures "meas tran hand$count find v($node) at=[format %.12g $time]"
        dict set wanted hand$count [truth::level $rows $index $node $time]
    }
    set handle [open [file join $run run.sp]]
    set deck [read $handle]
    close $handle
    set deck [regsub {\nwrdata truth.txt[^\n]*} $deck "\n[join $measures \n]"]
    set handle [open [file join $run hand.sp] w]
    puts $handle $deck
    close $handle
    cd $run
    set output [exec ngspice -b hand.sp 2>@1]
    cd $gadsel::test::root
    set worst 0.0
    set seen 0
    dict for {name value} $wanted {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> measured]} { error "no $name in the output" }
        incr seen
        set worst [expr {max($worst, abs($measured - $value))}]
    }
    list $seen [expr {$worst < 1e-3}]
} -result {20 1}

cleanupTests
