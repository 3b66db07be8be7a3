# ----------------------------------------------------------------------------
# modes.test  Mode map reader, derived controls and bench levels
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
set argv0 tests
source [file join $gadsel::test::root benches write.tcl]

set table $gadsel::modes::table
set order $gadsel::modes::order

# The map with entries of a line in a mode set to level
proc with_entry {args} {
    set map [gadsel::modes::parse $::table]
    foreach {line mode level} $args {
        dict set map $mode $line $level
    }
    set rows [list [concat line $gadsel::modes::modes]]
    foreach name $gadsel::modes::lines {
        lappend rows [concat $name [lmap column $gadsel::modes::modes { dict get $map $column $name }]]
    }
    join $rows \n
}

# Use a table or an order until the test ends
proc use {variable value} {
    set gadsel::modes::$variable $value
    set gadsel::modes::parsed {}
}

proc restore {} {
    use table $::table
    use order $::order
}

# Alter commands that a bench would send
proc sent {script} {
    rename gadsel::ngspice::command real_command
    set ::commands {}
    proc gadsel::ngspice::command {text} { lappend ::commands $text }
    catch {uplevel 1 $script} message options
    rename gadsel::ngspice::command {}
    rename real_command gadsel::ngspice::command
    if {[dict get $options -code]} { return -options $options $message }
    return $::commands
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

test map-table {the map holds Table 1 as the plan repeats it} -body {
    set map [gadsel::modes::parse $table]
    lmap mode {hold write0 write1 read} { dict get $map $mode }
} -result {{WL 1 WWL 0 RWL 0 WBL 0 RBL 1} {WL 0 WWL 1 RWL 0 WBL 0 RBL 1} {WL 0 WWL 1 RWL 0 WBL 1 RBL 1} {WL 0 WWL 0 RWL 1 WBL 0 RBL 1}}

test map-missing-mode {a table without the read column is refused} -body {
    gadsel::modes::parse [join [lmap row [split $table \n] { lrange $row 0 end-1 }] \n]
} -returnCodes error -result {modes: mode read appears 0 times, not once}

test map-missing-line {a table without the RBL row is refused} -body {
    gadsel::modes::parse [join [lsearch -all -inline -not -regexp [split $table \n] {^\s*RBL}] \n]
} -returnCodes error -result {modes: line RBL is missing}

test map-level-two {a level of 2 is refused} -body {
    gadsel::modes::parse [with_entry WWL write1 2]
} -returnCodes error -result {modes: WWL in write1 is '2', not 0 or 1}

test map-level-word {a level that is no number is refused} -body {
    gadsel::modes::parse [with_entry WBL hold high]
} -returnCodes error -result {modes: WBL in hold is 'high', not 0 or 1}

test map-level-half {a level of 0.5 is refused} -body {
    gadsel::modes::parse [with_entry RWL read 0.5]
} -returnCodes error -result {modes: RWL in read is '0.5', not 0 or 1}

test map-short-row {a row with a level missing is refused} -body {
    gadsel::modes::parse [regsub -line {^(\s*WL\s+1\s+0\s+0)\s+0\s*$} $table {\1}]
} -returnCodes error -result {modes: line WL holds 3 levels, not 4}

test map-twice {a line given twice is refused} -body {
    gadsel::modes::parse "$table\nWBL 0 0 1 0"
} -returnCodes error -result {modes: line WBL appears twice}

test map-unknown {an unknown line or mode is refused} -body {
    list [catch {gadsel::modes::parse "$table\nBL 0 0 1 0"} first] $first \
        [catch {gadsel::modes::parse [string map {read sleep} $table]} second] $second
} -result {1 {modes: unknown line BL} 1 {modes: unknown mode sleep}}

test map-garbled {a table without its header or with nothing in it is refused} -body {
    list [catch {gadsel::modes::parse [join [lrange [split [string trim $table] \n] 1 end] \n]} first] $first \
        [catch {gadsel::modes::parse "\n  \n"} second] $second
} -result {1 {modes: the table starts with 'WL    1     0       0       0', not a header of modes} 1 {modes: the table is empty}}

test map-query {a mode or line that the map does not hold is refused} -body {
    list [catch {gadsel::modes::level idle WL} first] $first [catch {gadsel::modes::level hold BL} second] $second
} -result {1 {modes: no mode idle} 1 {modes: no line BL}}

# ----------------------------------------------------------------------------
# Write order
# ----------------------------------------------------------------------------

test order-map {the map's write order passes} -body {
    gadsel::modes::order
} -result {{WL fall} {WBL set} {WWL rise} {WWL fall} {WL rise} {WBL release}}

test order-wwl-first {WWL rising before WL falls is refused} -body {
    gadsel::modes::check_order {{WBL set} {WWL rise} {WL fall} {WWL fall} {WL rise} {WBL release}}
} -returnCodes error -result {modes: the write order puts 'WWL rise' before 'WL fall'}

test order-wl-early {WL rising before WWL falls is refused} -body {
    gadsel::modes::check_order {{WL fall} {WBL set} {WWL rise} {WL rise} {WWL fall} {WBL release}}
} -returnCodes error -result {modes: the write order puts 'WL rise' before 'WWL fall'}

test order-we-early {WBL released before WWL falls is refused} -body {
    gadsel::modes::check_order {{WL fall} {WBL set} {WWL rise} {WBL release} {WWL fall} {WL rise}}
} -returnCodes error -result {modes: the write order puts 'WBL release' before 'WWL fall'}

test order-wbl-late {WBL set after WWL rises is refused} -body {
    gadsel::modes::check_order {{WL fall} {WWL rise} {WBL set} {WWL fall} {WL rise} {WBL release}}
} -returnCodes error -result {modes: the write order puts 'WWL rise' before 'WBL set'}

test order-missing {an order without the WL rise, or with an edge twice, is refused} -body {
    list [catch {gadsel::modes::check_order {{WL fall} {WBL set} {WWL rise} {WWL fall} {WBL release}}} first] $first \
        [catch {gadsel::modes::check_order {{WL fall} {WBL set} {WWL rise} {WWL fall} {WL rise} {WL rise} {WBL release}}} second] $second
} -result {1 {modes: the write order holds 'WL rise' 0 times, not once} 1 {modes: the write order holds 'WL rise' 2 times, not once}}

test order-events {the write bench times its edges in the map's order} -setup {
    use order {{WL fall} {WBL set} {WWL rise} {WWL fall} {WBL release} {WL rise}}
} -body {
    write::events 0 10 1 2
} -cleanup restore -result {0 3 6 17 23 20 24}

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

test volts-lines {a 1 is VDD, on WWL VDDH, and a 0 is 0 V} -body {
    list [gadsel::modes::volts hold WL 0.7 1.62] [gadsel::modes::volts write1 WWL 0.7 1.62] \
        [gadsel::modes::volts write1 WBL 1.8 1.62] [gadsel::modes::volts read WBL 1.8 1.62]
} -result {0.7 1.62 1.8 0.0}

test volts-no-vddh {WWL high without a VDDH fails} -body {
    gadsel::modes::volts write0 WWL 0.7
} -returnCodes error -result {modes: WWL is high in write0, and no VDDH was given}

test steady-lines {RWL and RBL hold one level through hold and both writes, WL does not} -body {
    list [gadsel::modes::steady {hold write0 write1} RWL] [gadsel::modes::steady {hold write0 write1} RBL] \
        [catch {gadsel::modes::steady {hold write0} WL} message] $message
} -result {0 1 1 {modes: WL changes between hold, write0, and its source holds one level}}

test spice-levels {levels as testbench expressions} -body {
    list [gadsel::modes::spice hold WL] [gadsel::modes::spice write0 WWL] [gadsel::modes::spice {hold read} RBL] [gadsel::modes::spice hold WBL]
} -result {'vdd' 'vddh' 'vdd' 0}

test bench-hold-levels {the hold and leak benches set every line from the map's hold column} -body {
    sent { gadsel::bench::hold_levels 0.7 }
} -result {{alter vvdd dc = 0.7} {alter vwl dc = 0.7} {alter vwwl dc = 0.0} {alter vrwl dc = 0.0} {alter vwbl dc = 0.0} {alter vrbl dc = 0.7}}

test bench-hold-inverted {an inverted hold entry reaches the hold bench} -setup {
    use table [with_entry RWL hold 1]
} -body {
    sent { gadsel::bench::hold_levels 0.7 }
} -cleanup restore -result {{alter vvdd dc = 0.7} {alter vwl dc = 0.7} {alter vwwl dc = 0.0} {alter vrwl dc = 0.7} {alter vwbl dc = 0.0} {alter vrbl dc = 0.7}}

test bench-write-plan {the write plan takes WL, WWL and WBL from the map} -body {
    set found {}
    foreach map [list $table [with_entry WL write0 1 WL write1 1 WWL hold 1 WBL hold 1]] {
        use table $map
        lassign [write::plan 1 0.7 0.7 1.8 [write::timing 0.7]] wl wwl wbl
        foreach points [list $wl $wwl $wbl] {
            lappend found [lsort -real -unique [lmap {time value} $points { set value }]]
        }
    }
    set found
} -cleanup restore -result {{0.0 0.7} {0.0 1.8} {0.0 0.7} 0.7 1.8 {0.0 0.7}}

test bench-write-steady {the write bench holds RWL and RBL at the map's level} -body {
    sent { write::steady_lines 0.7 }
} -result {{alter vrwl dc = 0.0} {alter vrbl dc = 0.7}}

test bench-write-level {the WBL rail of each write comes from the map} -setup {
    use table [with_entry WBL write1 0]
} -body {
    list [write::level 1 0.7 0.1] [write::level 0 0.7 0.1]
} -cleanup restore -result {0.1 0.1}

# The testbench netlists take the same levels through xschem
test netlist-inverted {a testbench netlisted from an inverted map drives the inverted level} -body {
    set dir [gadsel::test::scratch]
    set modes [file join $dir modes.tcl]
    set handle [open [file join $gadsel::test::root lib modes.tcl]]
    set text [read $handle]
    close $handle
    set handle [open $modes w]
    puts $handle [regsub -line {^(\s*WL\s+)1} $text {\10}]
    close $handle
    set saved [array get ::env GADSEL_MODES]
    set ::env(GADSEL_MODES) $modes
    set here [pwd]
    cd $gadsel::test::root
    set status [catch {exec xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl {set undo_type memory} \
        -o $dir -N hold.spice xschem/gadsel_hold_tb.sch 2>@1} output]
    cd $here
    unset ::env(GADSEL_MODES)
    array set ::env $saved
    set handle [open [file join $dir hold.spice]]
    set lines [regexp -all -inline -line {^v(?:wl|rbl) .*$} [read $handle]]
    close $handle
    set lines
} -result {{vwl wl 0 dc 0} {vrbl rbl 0 dc 'vdd'}}

# ----------------------------------------------------------------------------
# Driver and precharge controls
# ----------------------------------------------------------------------------

test controls-modes {D, WE and PCHB of every mode} -body {
    lmap mode {hold write0 write1 read} { gadsel::modes::controls $mode }
} -result {{D 0 WE 0 PCHB 0 PCHB_before 0} {D 0 WE 1 PCHB 0 PCHB_before 0} {D 1 WE 1 PCHB 0 PCHB_before 0} {D 0 WE 0 PCHB 1 PCHB_before 0}}

test controls-inverted {inverting any WBL or RBL entry changes the driver or the precharge} -body {
    set unchanged {}
    foreach line {WBL RBL} {
        foreach mode $gadsel::modes::modes {
            set before [gadsel::modes::controls $mode]
            use table [with_entry $line $mode [expr {![gadsel::modes::level $mode $line]}]]
            if {[gadsel::modes::controls $mode] eq $before} { lappend unchanged $line/$mode }
            restore
        }
    }
    set unchanged
} -cleanup restore -result {}

test controls-inverted-values {what two inverted entries give} -body {
    use table [with_entry WBL hold 1]
    set hold [gadsel::modes::controls hold]
    restore
    use table [with_entry RBL read 0]
    set read [gadsel::modes::controls read]
    list $hold $read
} -cleanup restore -result {{D 1 WE 1 PCHB 0 PCHB_before 0} {D 0 WE 0 PCHB 1 PCHB_before 1}}

cleanupTests
