# ----------------------------------------------------------------------------
# cace.test  Netlist checks and figures of the CACE evaluation
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
set argv0 tests
source [file join $gadsel::test::root cace scripts figures.tcl]

# ----------------------------------------------------------------------------
# Leaf netlist
# ----------------------------------------------------------------------------

proc case_path {name} {
    file join $gadsel::test::root tests cases $name
}

# A hold deck as CACE writes it, which includes a copy of netlist, if any
proc leaf_deck {netlist} {
    set folder [gadsel::test::scratch]
    set leaf [file join $folder gadsel_bit8t.spice]
    if {[file exists $netlist]} { file copy $netlist $leaf }
    gadsel::bench::write [file join $folder gadsel_hold_tb.spice] \
        "[gadsel::bench::options]\n.include $leaf\n.end"
    return $folder
}

# A copy of a leaf netlist with the matches of pattern replaced
proc leaf_copy {pattern replacement {case cace_leaf_extracted.spice}} {
    set path [file join [gadsel::test::scratch] gadsel_bit8t.spice]
    set text [gadsel::bench::slurp [case_path $case]]
    gadsel::bench::write $path [regsub -all -line $pattern $text $replacement]
    return $path
}

test cace-leaf-extracted {the leaf of signoff extract passes with its devices and wiring} -body {
    figures::deck [leaf_deck [case_path cace_leaf_extracted.spice]] gadsel_hold_tb
} -match glob -output "leaf: */gadsel_bit8t.spice, 8 devices, 65 capacitors of 5.146 fF\n"

test cace-leaf-own {the leaf that CACE extracts itself fails} -body {
    figures::deck [leaf_deck [case_path cace_leaf_own.spice]] gadsel_hold_tb
} -returnCodes error -match glob -result {*/gadsel_bit8t.spice is not the netlist of signoff extract: no line '* gadsel_bit8t, extracted by Magic' before gadsel_bit8t}

test cace-leaf-schematic {the schematic leaf fails} -body {
    figures::deck [leaf_deck [case_path cace_leaf_schematic.spice]] gadsel_hold_tb
} -returnCodes error -match glob -result {*/gadsel_bit8t.spice is not the netlist of signoff extract: *}

test cace-leaf-expressions {the schematic leaf under the title of signoff extract fails on its area expressions} -body {
    figures::deck [leaf_deck [leaf_copy {^\.subckt} "* gadsel_bit8t, extracted by Magic\n.subckt" cace_leaf_schematic.spice]] gadsel_hold_tb
} -returnCodes error -match glob -result {gadsel_bit8t in */gadsel_bit8t.spice is not extracted: XM1 has ad='int((nf+1)/2) * W/nf * 0.29', not a drawn value}

test cace-leaf-no-areas {a leaf without diffusion areas fails} -body {
    figures::deck [leaf_deck [leaf_copy { ad=\S+} {}]] gadsel_hold_tb
} -returnCodes error -match glob -result {gadsel_bit8t in * is not extracted: X0 has no ad}

test cace-leaf-no-capacitors {a leaf without capacitors fails} -body {
    figures::deck [leaf_deck [leaf_copy {^Cw\d+ .*$} {}]] gadsel_hold_tb
} -returnCodes error -match glob -result {gadsel_bit8t in * is not extracted: it holds no capacitor}

test cace-leaf-unwired {a leaf with no capacitor on QB fails} -body {
    figures::deck [leaf_deck [leaf_copy {^Cw\d+ .*\mqb\M.*$} {}]] gadsel_hold_tb
} -returnCodes error -match glob -result {gadsel_bit8t in * is not extracted: no capacitor on qb}

test cace-leaf-unlabelled {a leaf whose storage nets lost their names fails} -body {
    figures::deck [leaf_deck [leaf_copy {\mq\M} {a_110_194#}]] gadsel_hold_tb
} -returnCodes error -match glob -result {bench: gadsel_bit8t in * has no net q}

test cace-leaf-missing {a deck that includes a missing netlist fails} -body {
    figures::deck [leaf_deck [file join [gadsel::test::scratch] gadsel_bit8t.spice]] gadsel_hold_tb
} -returnCodes error -match glob -result {bench: no file at */gadsel_bit8t.spice}

# ----------------------------------------------------------------------------
# Retention
# ----------------------------------------------------------------------------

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

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

# The files of one step at 0.7 V, VDDH 1.8 V, as the control block of
# gadsel_write_tb.sch writes them. The lines follow write::plan at its
# points, and the cell holds the opposite bit up to the write and bit after
# it when written. VDD delivers power and WBL sinks 1 uW throughout.
proc write_step {folder bit offset written power} {
    set vdd 0.7
    set level [write::level $bit $vdd [expr {$offset / 1000.0}]]
    lassign [write::plan $bit $level $vdd 1.8 [write::timing $vdd]] wl wwl wbl times
    set start [lindex $times 1]
    set lines [lmap points [list $wl $wwl $wbl] { lmap {t v} $points { list $t $v } }]
    set was [expr {!$bit}]
    set now [expr {$written ? $bit : $was}]

    set handle [open [file join $folder write${bit}_$offset.txt] w]
    puts $handle " time v(x1.x0.q) v(x1.x0.qb) p_vdd p_vddh p_wbl v(wl) v(wwl) v(wbl)"
    foreach t [lsort -real -unique [concat [dict keys $wl] [dict keys $wwl] [dict keys $wbl]]] {
        set stored [expr {$t <= $start ? $was : $now}]
        set row [list $t [expr {$stored * $vdd}] [expr {(1 - $stored) * $vdd}] $power 0 -1e-6]
        foreach line $lines { lappend row [write::at $line 1 $t] }
        puts $handle " [join $row { }]"
    }
    close $handle

    set handle [open [file join $folder write${bit}_$offset.levels] w]
    foreach name {bit offset level q_before qb_before q_settled qb_settled q_held qb_held confirmed written} \
            value [list $bit $offset $level [expr {$was * $vdd}] [expr {(1 - $was) * $vdd}] \
                [expr {$now * $vdd}] [expr {(1 - $now) * $vdd}] [expr {$now * $vdd}] [expr {(1 - $now) * $vdd}] 1 $written] {
        puts $handle "$name = $value"
    }
    close $handle
    return $written
}

proc trip_step {folder bit trip power offset} {
    write_step $folder $bit $offset [expr {$offset <= $trip}] $power
}

# A run of a cell that writes each bit up to its trip offset in mV, with
# the steps that write::margin asks for. VDD delivers 1 uW in the writes of
# 0 and 3 uW in those of 1.
proc write_folder {trip0 trip1} {
    set folder [gadsel::test::scratch]
    foreach bit {0 1} trip [list $trip0 $trip1] power {1e-6 3e-6} {
        write::margin [list trip_step $folder $bit $trip $power] 700
    }
    return $folder
}

proc edit {path from to} {
    set text [gadsel::bench::slurp $path]
    gadsel::bench::write $path [regsub -line $from $text $to]
}

# From the WL fall to the first judging time, five edges, three gaps, the
# pulse and the settling time
set timing [write::timing 0.7]
set window [expr {5 * [dict get $timing edge] + 3 * [dict get $timing gap] + [dict get $timing pulse] + [dict get $timing settle]}]
set energy [format %.4g [expr {(1e-6 + 3e-6) / 2 * $window * 1e15}]]

test cace-write-trip {known trips of both bits, one past the rail} -body {
    figures::write [write_folder 309 376] 0.7 1.8
    figures::write [write_folder -123 376] 0.7 1.8
} -match glob -output "*margin0_mv = 309\nmargin1_mv = 376\n*margin0_mv = -123\nmargin1_mv = 376\n*"

test cace-write-energy {energy from the WL fall to the first judging time, a sink counting zero} -body {
    figures::write [write_folder 309 376] 0.7 1.8
} -match glob -output "*energy_fj = $energy\n"

test cace-write-disagree {a decision that write::judge does not give fails} -setup {
    set folder [write_folder 309 376]
    edit [file join $folder write0_309.levels] {^written = 1$} {written = 0}
} -body {
    figures::write $folder 0.7 1.8
} -returnCodes error -result {write: write::judge gives 1 for write0_309, the control block 0}

test cace-write-missing {a missing step file fails} -setup {
    set folder [write_folder 309 376]
    file delete [file join $folder write1_350.txt]
} -body {
    figures::write $folder 0.7 1.8
} -returnCodes error -match glob -result {write: no result file at *write1_350.txt}

test cace-write-garbled {a level that is not a number fails} -setup {
    set folder [write_folder 309 376]
    edit [file join $folder write0_350.levels] {^q_held = .*$} {q_held = nan}
} -body {
    figures::write $folder 0.7 1.8
} -returnCodes error -match glob -result {write: q_held in *write0_350.levels is nan, which is not a number}

test cace-write-lines {a step whose WBL is not that of write::plan fails} -setup {
    set folder [write_folder 309 376]
    file copy -force [file join $folder write0_175.txt] [file join $folder write0_350.txt]
} -body {
    figures::write $folder 0.7 1.8
} -returnCodes error -match glob -result {write: WBL in write0_350.txt is 0.175 V at *, write::plan has 0.35 V}

test cace-write-extra {a step that write::margin does not ask for fails} -setup {
    set folder [write_folder 309 376]
    write_step $folder 0 500 0 1e-6
} -body {
    figures::write $folder 0.7 1.8
} -returnCodes error -result {write: the control block ran 24 steps, write::margin 23}

test cace-write-timing {the control block of the write testbench has the timing of the write bench} -body {
    figures::write_timing [file join $gadsel::test::root xschem gadsel_write_tb.sch] 0.7
} -result {}

test cace-write-timing-other {a control block with another pulse fails} -setup {
    set path [file join [gadsel::test::scratch] gadsel_write_tb.sch]
    file copy [file join $gadsel::test::root xschem gadsel_write_tb.sch] $path
    edit $path {^let pulse\s*=.*$} {let pulse = 1e-3}
} -body {
    figures::write_timing $path 0.7
} -returnCodes error -match glob -result {write: * sets pulse to 1e-3, benches/write.tcl to *}

test cace-write-gear {a deck without Gear's method fails} -setup {
    set folder [gadsel::test::scratch]
    gadsel::bench::write [file join $folder gadsel_write_tb.spice] [gadsel::bench::options]
} -body {
    figures::deck $folder gadsel_write_tb [list ".option $write::method"]
} -returnCodes error -match glob -result {* does not hold '.option method=gear' of the signoff benches}

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

# Lines of a read at 1.8 V as points {time volts ...} in ns and V, joined
# by straight lines. The first precharge ends at 1.05 ns, past the 1 ns of
# lib/timing.tcl. RWL crosses half the supply at 2.05 ns, after which RBL of
# column one falls 300 mV/ns and RBL of column zero 2 mV/ns for 5 ns. The
# swing of 298 mV/ns reaches 150 mV after 0.5034 ns and 298 mV at the read
# time of 1 ns, the drops 10 ns after the edge are 1500 mV and 10 mV, and
# read 2 holds WL low for exactly 80 us.
proc read_points {} {
    set end [expr {41.05 + 80000}]
    dict create \
        wl_sel   [list 0 1.8 2.0 1.8 2.1 0 23.1 0 23.2 1.8 41.0 1.8 41.1 0 [expr {$end - 0.05}] 0 [expr {$end + 0.05}] 1.8] \
        rwl_sel  [list 0 0 2.0 0 2.1 1.8 22.0 1.8 22.1 0 41.0 0 41.1 1.8 [expr {$end - 1.15}] 1.8 [expr {$end - 1.05}] 0] \
        pchb     [list 0 0 1.0 0 1.1 1.8 24.2 1.8 24.3 0 39.9 0 40.0 1.8 [expr {$end + 1.05}] 1.8 [expr {$end + 1.15}] 0] \
        rbl_one  [list 0 1.8 2.05 1.8 7.05 0.3 24.3 0.3 30 1.8 41.05 1.8 51.05 0 [expr {$end + 1.15}] 0 [expr {$end + 9}] 1.8] \
        rbl_zero [list 0 1.8 2.05 1.8 7.05 1.79 24.3 1.79 30 1.8 [expr {$end + 60}] 1.8]
}

proc point_at {points time} {
    set previous {}
    foreach {t v} $points {
        if {$t >= $time} {
            if {$previous eq {}} { return $v }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    lindex $points end
}

# ngspice's report of the schematic copies that the extracted cells replace
set ignored [join {
    {Warning: redefinition of .subckt gadsel_pch, ignored}
    {Warning: redefinition of .subckt gadsel_bit8t, ignored}
} \n]

# A run folder with read.txt of the read above, every leaf holding the bit
# of read::bits, deck as the testbench netlist, the extracted cells it
# includes and the ngspice log of ignored
proc read_folder {deck {ignored_log {}}} {
    if {$ignored_log eq {}} { set ignored_log $::ignored }
    set folder [gadsel::test::scratch]
    set lines [read_points]
    dict for {cell bit} [read::bits] {
        dict set lines $cell.q  [list 0 [expr {$bit * 1.8}]]
        dict set lines $cell.qb [list 0 [expr {(1 - $bit) * 1.8}]]
    }
    set times {}
    dict for {name points} $lines {
        foreach {t v} $points { lappend times $t }
    }
    set rows [list [concat time [dict keys $lines]]]
    foreach time [lsort -real -unique $times] {
        set row [list [format %.12g [expr {$time * 1e-9}]]]
        dict for {name points} $lines { lappend row [format %.9g [point_at $points $time]] }
        lappend rows $row
    }
    gadsel::bench::write [file join $folder read.txt] [join $rows \n]
    set text [gadsel::bench::slurp [case_path $deck]]
    gadsel::bench::write [file join $folder gadsel_read_tb.spice] [string map [list FOLDER $folder] $text]
    file mkdir [file join $folder extracted]
    file copy [case_path cace_pch_extracted.spice] [file join $folder extracted gadsel_pch.spice]
    file copy [case_path cace_leaf_extracted.spice] [file join $folder extracted gadsel_bit8t.spice]
    gadsel::bench::write [file join $folder ngspice_stderr.out] $ignored_log
    return $folder
}

# figures.tcl as CACE's hook calls it, as {status output}
proc read_figures {folder} {
    set script [file join $gadsel::test::root cace scripts figures.tcl]
    set status [catch {exec tclsh $script read $folder gadsel_read_tb 1.8 2>@1} output]
    list $status $output
}

test cace-read-figures {a known read gives its figures} -body {
    read_figures [read_folder cace_read_deck.spice]
} -match glob -result "0 {gadsel_pch: *, 2 devices, 10 capacitors of 2.719 fF
gadsel_bit8t: *, 8 devices, 65 capacitors of 5.146 fF
fallbacks: 0 *
drop0_mv = 1500
leak_mv = 10
swing_mv = 1490
t150_ns = 0.5034
swing_read_mv = 298
wl_low_us = 80
flips = 0
bits_checked = 64}"

test cace-read-missing {a run folder without read.txt fails} -setup {
    set folder [read_folder cace_read_deck.spice]
    file delete [file join $folder read.txt]
} -body {
    read_figures $folder
} -match glob -result {1 {*figures: read: no result file at */read.txt*}}

test cace-read-options {a deck without the solver options fails} -body {
    read_figures [read_folder cace_read_bare.spice]
} -match glob -result {1 {figures: read: */gadsel_read_tb.spice does not hold '.option abstol=1e-15 gmin=1e-16'*}}

test cace-read-warning {a warning of ngspice fails the run} -setup {
    set folder [read_folder cace_read_deck.spice]
    gadsel::bench::write [file join $folder ngspice_stderr.out] \
        "$ignored\nWarning : voltage source vpchb has non-increasing PWL time points."
} -body {
    read_figures $folder
} -match glob -result {1 {*figures: ngspice in *: Warning : voltage source vpchb has non-increasing PWL time points.*}}

test cace-read-model-checks {the model checks of the kit's ff precharge bin pass} -setup {
    set folder [read_folder cace_read_deck.spice]
    gadsel::bench::write [file join $folder ngspice_stderr.out] [join {
        {Warning: redefinition of .subckt gadsel_pch, ignored}
        {Warning: redefinition of .subckt gadsel_bit8t, ignored}
        {Checking parameters for BSIM 4.5 model xone.xp.xmp:pshort_model.32}
        {Warning: A2 = 1.14097 is larger than 1. A2 is set to 1 and A1 is set to 0.}
        {Warning: Pdibl1 = -0.0385503 is negative.}
        {Warning: Pdibl2 = -0.000276625 is negative.}
    } \n]
} -body {
    lindex [read_figures $folder] 0
} -result 0

test cace-read-schematic-leaf {a read deck that includes the schematic leaf fails} -setup {
    set folder [read_folder cace_read_deck.spice]
    file copy -force [case_path cace_leaf_schematic.spice] [file join $folder extracted gadsel_bit8t.spice]
} -body {
    read_figures $folder
} -match glob -result {1 {*figures: */extracted/gadsel_bit8t.spice is not the netlist of signoff extract: **}}

test cace-read-no-include {a read deck without the extracted precharge fails} -setup {
    set folder [read_folder cace_read_deck.spice]
    edit [file join $folder gadsel_read_tb.spice] {^\.include .*/gadsel_pch\.spice$} {}
} -body {
    read_figures $folder
} -match glob -result {1 {figures: */gadsel_read_tb.spice includes 0 netlists of gadsel_pch, not 1*}}

test cace-read-order {a read deck that defines the leaf before it includes the extracted one fails} -setup {
    set folder [read_folder cace_read_deck.spice]
    set deck [file join $folder gadsel_read_tb.spice]
    edit $deck {^\.include (.*/gadsel_bit8t\.spice)$} {}
    edit $deck {^\.end$} ".include $folder/extracted/gadsel_bit8t.spice\n.end"
} -body {
    read_figures $folder
} -match glob -result {1 {*figures: */gadsel_read_tb.spice defines gadsel_bit8t before it includes */gadsel_bit8t.spice*}}

test cace-read-unreported {a log without ngspice's report of the ignored schematic leaf fails} -body {
    read_figures [read_folder cace_read_deck.spice {Warning: redefinition of .subckt gadsel_pch, ignored}]
} -match glob -result {1 {*figures: ngspice in * did not report the schematic gadsel_bit8t ignored*}}

test cace-read-other-copy {a redefinition of another subcircuit fails} -body {
    read_figures [read_folder cace_read_deck.spice "$ignored\nWarning: redefinition of .subckt gadsel_read_column, ignored"]
} -match glob -result {1 {*figures: ngspice in *: Warning: redefinition of .subckt gadsel_read_column, ignored*}}

cleanupTests
