# ----------------------------------------------------------------------------
# benches.test  Hold and leak benches on the schematic leaf
# ----------------------------------------------------------------------------
# The benches run here as signoff starts them, on the leaf's schematic
# netlist at tt, 27 C, so that a test takes a second or two.

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
set argv0 tests
source [file join $gadsel::test::root benches hold.tcl]
source [file join $gadsel::test::root benches leak.tcl]

set leaf [file join $gadsel::test::root build netlist gadsel_bit8t.spice]
set header [gadsel::test::header header_tt.spice]

proc run_bench {script netlist {vdd 0.7} {arguments {}}} {
    lassign [gadsel::test::bench $script $netlist $::header $vdd $arguments] status output
    list $status [gadsel::test::figures $output] $output
}

# ----------------------------------------------------------------------------
# Hold bench
# ----------------------------------------------------------------------------

test hold-runs {the hold bench prints its figures, the smaller lobe as snm_mv} -body {
    lassign [run_bench hold.tcl $leaf] status figures
    list $status [lsort [dict keys $figures]] [dict get $figures crossings] \
        [expr {[dict get $figures snm_mv] == min([dict get $figures snm0_mv], [dict get $figures snm1_mv])}] \
        [expr {[dict get $figures drv_mv] > 25 && [dict get $figures drv_mv] < 700}]
} -result {0 {crossings drv_mv snm0_mv snm1_mv snm_mv} 3 1 1}

test hold-missing-netlist {a missing netlist fails the run} -body {
    lindex [run_bench hold.tcl [file join [gadsel::test::scratch] none.spice]] 0
} -result 1

test hold-no-vdd {a run without SIGNOFF_VDD fails} -body {
    lindex [run_bench hold.tcl $leaf {}] 0
} -result 1

test hold-no-storage-net {a leaf without a net QB fails the run} -body {
    set handle [open $leaf]
    set text [string map {QB QX} [read $handle]]
    close $handle
    set path [file join [gadsel::test::scratch] renamed.spice]
    set handle [open $path w]
    puts $handle $text
    close $handle
    lassign [run_bench hold.tcl $path] status figures output
    list $status [string match {*has no net qb*} $output]
} -result {1 1}

test hold-tighten-below-one {a tightening below 1 is refused} -body {
    lindex [run_bench hold.tcl $leaf 0.7 {-tighten 0.5}] 0
} -result 1

# A leaf whose invR pull-down is shorted cannot hold a 1 at any supply, so
# the search must stop at its top instead of returning its bottom.
test hold-top-fails {a leaf that holds at no supply fails the search} -body {
    lassign [run_bench hold.tcl [gadsel::test::netlist_with $leaf "Rshort QB VSS 1"]] status figures output
    list $status [string match {*top of the range, 700 mV, does not hold*} $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Repeated steps and mismatch
# ----------------------------------------------------------------------------
# The hold bench steps supplies with alter on sources only. With mismatch
# and no seed option, alterparam with reset draws a new sample (review case
# C2); with the seed option that signoff writes, reset draws the same one.
# Every ngspice start here also sets rndseed. Without the seed option the
# first draw still differs from one start to the next on this ngspice, so
# the redraw test holds for any draw and the other two use the seed option.

proc repeat_step {header_name redraw} {
    set dir [gadsel::test::scratch]
    set header [gadsel::test::header $header_name $dir]
    set cell [gadsel::bench::probe $::leaf gadsel_bit8t gadsel_bit8t_hold {q qb}]
    set devices [gadsel::bench::devices $cell x1]
    set deck [hold::deck $dir $header $::leaf 1]
    set handle [open [file join $dir .spiceinit] a]
    puts $handle "set rndseed=7"
    close $handle
    set here [pwd]
    cd $dir
    gadsel::ngspice::start $deck [file join $dir ngspice.log]
    set first [hold::currents 0.7 $devices]
    set hold::cache {}
    hold::butterfly 400
    set second [hold::currents 0.7 $devices]
    if {$redraw} {
        gadsel::ngspice::command "alterparam vdd=0.7"
        gadsel::ngspice::command "reset"
        set second [hold::currents 0.7 $devices]
    }
    gadsel::ngspice::stop
    cd $here
    set largest 0.0
    foreach one $first other $second {
        set largest [expr {max($largest, abs($other - $one) / abs($one))}]
    }
    return $largest
}

test repeat-alter {a step repeated after other supplies gives the same device currents} -body {
    expr {[repeat_step header_tt_mm_seed.spice 0] < 1e-6}
} -result 1

test repeat-reset-redraws {alterparam with reset and no seed option draws new mismatch} -body {
    expr {[repeat_step header_tt_mm.spice 1] > 0.01}
} -result 1

test repeat-reset-seeded {with the seed option reset keeps the sample} -body {
    expr {[repeat_step header_tt_mm_seed.spice 1] < 1e-6}
} -result 1

# ----------------------------------------------------------------------------
# Sweeps that needed the transient operating point
# ----------------------------------------------------------------------------

test agree-same {two equal curves agree} -body {
    hold::agree {{0 0.7} {0.35 0.3} {0.7 0.001}} {{0 0.7} {0.35 0.3} {0.7 0.001}} test
} -result {}

# At 0.7 V the tolerance is 2 (0.7 mV + 1 uV), 1.402 mV
test agree-just-inside {outputs 1.35 mV apart at 0.7 V agree} -body {
    hold::agree {{0 0.70135}} {{0 0.700}} test
} -result {}

test agree-just-outside {outputs 1.45 mV apart at 0.7 V disagree} -body {
    hold::agree {{0 0.70145}} {{0 0.700}} test
} -returnCodes error -match glob -result {test disagree*}

test agree-other-order {the same pair in the other order disagrees too} -body {
    hold::agree {{0 0.700}} {{0 0.70145}} test
} -returnCodes error -match glob -result {test disagree*}

test agree-length {curves of different lengths disagree} -body {
    hold::agree {{0 0.7} {0.7 0}} {{0 0.7}} test
} -returnCodes error -match glob -result {test hold 2 and 1 points}

# Lobes of two pairings, as the butterfly gives them
proc pairing {crossings snm0 snm1} {
    dict create crossings [lrepeat $crossings 0.3] snm0 $snm0 snm1 $snm1 snm [expr {min($snm0, $snm1)}]
}

test combine-smaller {two holding pairings give the smaller of each lobe} -body {
    set lobes [hold::combine [list [pairing 3 0.20 0.15] [pairing 3 0.18 0.16]]]
    list [dict get $lobes snm0] [dict get $lobes snm1] [dict get $lobes snm]
} -result {0.18 0.15 0.15}

test combine-smaller-order {the same pairings in the other order give the same lobes} -body {
    set lobes [hold::combine [list [pairing 3 0.18 0.16] [pairing 3 0.20 0.15]]]
    list [dict get $lobes snm0] [dict get $lobes snm1] [dict get $lobes snm]
} -result {0.18 0.15 0.15}

test combine-split {a holding and a lost pairing are undecided} -body {
    catch {hold::combine [list [pairing 3 0.01 0.002] [pairing 1 0.0 0.0]]} message options
    list $message [lrange [dict get $options -errorcode] 0 1]
} -result {{the pairings of the two sweeps disagree on whether the cell holds} {GADSEL UNDECIDED}}

test combine-lost {two lost pairings are decided as lost} -body {
    hold::holding [hold::combine [list [pairing 1 0.0 0.0] [pairing 3 0.05 0.0]]]
} -result 0

test falling-flat {a curve that rises by no more than two tolerances is a transfer curve} -body {
    hold::falling {{0 0.700} {0.1 0.70139} {0.2 0.3}} test
} -result {}

test falling-rises {a curve that rises by 1.45 mV at 0.7 V is refused} -body {
    hold::falling {{0 0.700} {0.1 0.70145} {0.2 0.3}} test
} -returnCodes error -match glob -result {test rises from 0.700 V to 0.70145 V*}

# ----------------------------------------------------------------------------
# Leak bench
# ----------------------------------------------------------------------------

test leak-runs {the leak bench prints both bits and the larger} -body {
    lassign [run_bench leak.tcl $leaf] status figures
    list $status [lsort [dict keys $figures]] \
        [expr {[dict get $figures hold_na] == max([dict get $figures hold0_na], [dict get $figures hold1_na])}]
} -result {0 {hold0_na hold1_na hold_na} 1}

# 0.7 V across 1 GOhm is 0.700 nA, delivered by VDD through M1 and sunk by
# WBL. A plain sum of the source currents would cancel it.
test leak-resistor {a 1 GOhm resistor from Q to WBL adds 0.700 nA to a stored 1 only} -body {
    lassign [run_bench leak.tcl $leaf] status plain
    lassign [run_bench leak.tcl [gadsel::test::netlist_with $leaf "Rleak Q WBL 1e9"]] status loaded
    set added1 [expr {[dict get $loaded hold1_na] - [dict get $plain hold1_na]}]
    set added0 [expr {[dict get $loaded hold0_na] - [dict get $plain hold0_na]}]
    list $status [expr {abs($added1 - 0.700) < 0.007}] [expr {abs($added0) < 0.001}]
} -result {0 1 1}

test leak-missing-netlist {a missing netlist fails the run} -body {
    lindex [run_bench leak.tcl [file join [gadsel::test::scratch] none.spice]] 0
} -result 1

# A leaf whose Q is tied to VSS cannot hold a 1
test leak-not-held {a leaf that cannot hold a 1 fails the run} -body {
    lassign [run_bench leak.tcl [gadsel::test::netlist_with $leaf "Rtie Q VSS 1"]] status figures output
    list $status [string match {*did not hold a 1*} $output]
} -result {1 1}

test leak-delivered {only delivered current counts} -body {
    leak::delivered {-1e-12 2e-12 -3e-12 0}
} -result 4e-12

test leak-delivered-garbled {a branch current that is not a number fails} -body {
    leak::delivered {-1e-12 nan}
} -returnCodes error -match glob -result {leak: branch current nan*}

test leak-larger-order {the larger bit is taken in both orders} -body {
    list [leak::larger 1e-12 3e-12] [leak::larger 3e-12 1e-12]
} -result {3e-12 3e-12}

test leak-larger-garbled {a negative or missing leakage fails} -body {
    leak::larger -1e-12 {}
} -returnCodes error -match glob -result {leak: -1e-12 is no leakage current}

# ----------------------------------------------------------------------------
# Leakage against the device currents
# ----------------------------------------------------------------------------
# A second simulation: each device terminal on a line or supply net is fed
# through its own 0 V source, the state is set by .nodeset and solved by
# one operating point in batch, and the currents into the devices from each
# net are added up per source.

proc device_leakage {bit {netlist {}}} {
    if {$netlist eq {}} { set netlist $::leaf }
    set nets {VDD vvdd VPB vvdd WL vwl WWL vwwl RWL vrwl WBL vwbl RBL vrbl}
    set handle [open $netlist]
    set lines [split [read $handle] \n]
    close $handle
    set cell {}
    set probes {}
    foreach line $lines {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8\s.*)$} $line -> name d g s b rest]} {
            set terminals {}
            foreach net [list $d $g $s $b] terminal {d g s b} {
                if {[dict exists $nets $net]} {
                    lappend cell "v_${name}_$terminal $net ${net}_${name}_$terminal 0"
                    lappend probes [list v_${name}_$terminal [dict get $nets $net]]
                    set net ${net}_${name}_$terminal
                }
                lappend terminals $net
            }
            set line "$name [join $terminals { }] $rest"
        }
        lappend cell $line
    }
    set dir [gadsel::test::scratch]
    set vdd 0.7
    set q [expr {$bit * $vdd}]
    set qb [expr {$vdd - $q}]
    set deck [file join $dir devices.sp]
    set handle [open $deck w]
    puts $handle [join [list "* device currents of gadsel_bit8t" \
        ".include [gadsel::test::header header_tt.spice $dir]" {*}$cell \
        "x1 wl wwl rwl wbl rbl vdd 0 vdd 0 gadsel_bit8t" \
        "vvdd vdd 0 $vdd" "vwl wl 0 $vdd" "vrbl rbl 0 $vdd" "vwwl wwl 0 0" "vrwl rwl 0 0" "vwbl wbl 0 0" \
        ".nodeset v(x1.q)=$q v(x1.qb)=$qb" [gadsel::bench::options] \
        ".control" "op" "print v(x1.q) [join [lmap probe $probes { string cat i(v.x1. [lindex $probe 0] ) }] { }]" \
        ".endc" ".end"] \n]
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    set delivered {}
    foreach probe $probes {
        lassign $probe name source
        if {![regexp -nocase -line "^i\\(v\\.x1\\.$name\\) = (\\S+)\$" $output -> current]} {
            error "no current for $name:\n$output"
        }
        # A 0 V source from the net into a terminal carries the terminal's
        # current as its own branch current
        if {![dict exists $delivered $source]} { dict set delivered $source 0.0 }
        dict set delivered $source [expr {[dict get $delivered $source] + $current}]
    }
    set total 0.0
    dict for {source current} $delivered { set total [expr {$total + max(0.0, $current)}] }
    return $total
}

test leak-device-sum {hold_na agrees with the sum of the device currents within 2%} -body {
    lassign [run_bench leak.tcl $leaf] status figures
    set second [expr {max([device_leakage 0], [device_leakage 1]) * 1e9}]
    set ratio [expr {[dict get $figures hold_na] / $second}]
    list $status [expr {$ratio > 0.98 && $ratio < 1.02}]
} -result {0 1}

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

test probe-ports {the copy adds q and qb to the ports and keeps every device} -body {
    set copy [gadsel::bench::probe $leaf gadsel_bit8t gadsel_bit8t_hold {q qb}]
    list [lindex [split $copy \n] 0] [llength [gadsel::bench::devices $copy x1]]
} -result {{.subckt gadsel_bit8t_hold WL WWL RWL WBL RBL VDD VSS VPB VNB q qb} 8}

test probe-no-cell {a netlist without the cell fails} -body {
    gadsel::bench::probe $leaf gadsel_bit6t gadsel_bit6t_hold {q qb}
} -returnCodes error -match glob -result {bench: * holds no subcircuit gadsel_bit6t}

test probe-port-twice {a net that is already a port is refused} -body {
    gadsel::bench::probe $leaf gadsel_bit8t gadsel_bit8t_hold {wl}
} -returnCodes error -result {bench: wl is already a port of gadsel_bit8t}

test testbench-code-dropped {the testbench circuit leaves out code blocks} -body {
    set path [file join [gadsel::test::scratch] tb.spice]
    set handle [open $path w]
    puts $handle "** title\nvvdd vdd 0 dc {vdd}\n**** begin user architecture code\n.control\nop\n.endc\n**** end user architecture code\n.end"
    close $handle
    gadsel::bench::testbench $path
} -result {vvdd vdd 0 dc {vdd}}

test testbench-control-outside {a control block outside a code block fails} -body {
    set path [file join [gadsel::test::scratch] tb.spice]
    set handle [open $path w]
    puts $handle "** title\nvvdd vdd 0 dc {vdd}\n.control\nop\n.endc\n.end"
    close $handle
    gadsel::bench::testbench $path
} -returnCodes error -match glob -result {bench: * holds .control outside a code block}

test ngspice-bad-command {a command that ngspice refuses fails} -body {
    set dir [gadsel::test::scratch]
    set deck [hold::deck $dir $header $leaf 1]
    set here [pwd]
    cd $dir
    gadsel::ngspice::start $deck [file join $dir ngspice.log]
    set status [catch {gadsel::ngspice::command "nosuchcommand"} message]
    gadsel::ngspice::stop
    cd $here
    list $status [string match {*no such command*} $message]
} -result {1 1}

test ngspice-missing-deck {a missing deck fails} -body {
    gadsel::ngspice::start [file join [gadsel::test::scratch] none.sp] [file join [gadsel::test::scratch] log]
} -returnCodes error -match glob -result {ngspice: no deck at*}

test ngspice-bad-include {a deck whose models are missing fails at load} -body {
    set dir [gadsel::test::scratch]
    set deck [hold::deck $dir [file join $dir none.spice] $leaf 1]
    set here [pwd]
    cd $dir
    set status [catch {gadsel::ngspice::start $deck [file join $dir ngspice.log]} message]
    gadsel::ngspice::stop
    cd $here
    set status
} -result 1

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

set extracted [gadsel::test::extract [file join $gadsel::test::root build] gadsel_bit8t 1]

# A copy of the extracted leaf with one line changed, whose number is left
# in changed
proc extracted_with {pattern replacement} {
    set lines [split [gadsel::bench::slurp $::extracted] \n]
    set at [lsearch -regexp $lines $pattern]
    if {$at < 0} {
        error "no line of $::extracted matches $pattern"
    }
    set ::changed [expr {$at + 1}]
    lset lines $at [regsub $pattern [lindex $lines $at] $replacement]
    gadsel::bench::write [file join [gadsel::test::scratch] cells.spice] [join $lines \n]
}

proc run_write {netlist} {
    set ::env(SIGNOFF_VDDH) 1.8
    set result [run_bench write.tcl $netlist]
    unset ::env(SIGNOFF_VDDH)
    return $result
}

# ngspice processes of this test process, zombies included
proc ngspice_children {} {
    lsearch -all -inline [split [exec ps -o comm= --ppid [pid]] \n] ngspice*
}

# A session on the hold deck in a scratch folder; returns {status message}
proc ngspice_session {text} {
    set dir [gadsel::test::scratch]
    set deck [hold::deck $dir $::header $::leaf 1]
    set here [pwd]
    cd $dir
    gadsel::ngspice::start $deck [file join $dir ngspice.log]
    set status [catch {gadsel::ngspice::command $text} message]
    gadsel::ngspice::stop
    cd $here
    list $status $message
}

test probe-extracted {the extracted leaf with its parasitics is read whole} -body {
    set copy [gadsel::bench::probe $extracted gadsel_bit8t gadsel_bit8t_hold {q qb}]
    list [llength [gadsel::bench::devices $copy x1]] [llength [lsearch -all -regexp [split $copy \n] {^C\d+ }]]
} -result {8 67}

test input-abc-leak {a device with w=abc fails the leak bench, naming abc} -body {
    lassign [run_bench leak.tcl [extracted_with {^(X\d+ .* )w=0\.42 } {\1w=abc }]] status figures output
    list $status [string match "*line $::changed of * has w=abc, whose value is not a number: X*" $output] [dict size $figures]
} -result {1 1 0}

test input-abc-hold {a device with w=abc fails the hold bench, naming abc} -body {
    lassign [run_bench hold.tcl [extracted_with {^(X\d+ .* )w=0\.42 } {\1w=abc }]] status figures output
    list $status [string match "*line $::changed of * has w=abc, whose value is not a number*" $output] [dict size $figures]
} -result {1 1 0}

test input-stray-leak {a stray word after a device's parameters fails the leak bench} -body {
    lassign [run_bench leak.tcl [extracted_with {^(X\d+ .* l=0\.15)$} {\1 stray}]] status figures output
    list $status [string match "*line $::changed of * has 'stray' after its model*" $output] [dict size $figures]
} -result {1 1 0}

test input-stray-write {a stray word after a device's parameters fails the write bench} -body {
    lassign [run_write [extracted_with {^(X\d+ .* l=0\.15)$} {\1 stray}]] status figures output
    list $status [string match "*line $::changed of * has 'stray' after its model*" $output] [dict size $figures]
} -result {1 1 0}

test input-stray-capacitor {a stray word after a capacitor's value fails the copy} -body {
    set copy [extracted_with {^(C0 .*)$} {\1 stray}]
    list [catch {gadsel::bench::probe $copy gadsel_bit8t gadsel_bit8t_hold {q qb}} message] \
        [string match "extract: line $::changed of * has 'stray' after its value: C0 * stray" $message]
} -result {1 1}

test input-stray-capacitor-leak {a stray word after a capacitor's value fails the leak bench} -body {
    lassign [run_bench leak.tcl [extracted_with {^(C0 .*)$} {\1 stray}]] status figures output
    list $status [string match "*line $::changed of * has 'stray' after its value*" $output] [dict size $figures]
} -result {1 1 0}

# The reader refuses w=abc before ngspice sees it, so this deck is ngspice's
# own and asks its y/n question at load
test ngspice-undefined-parameter {an undefined parameter fails the load with the ngspice message and leaves no process} -body {
    set dir [gadsel::test::scratch]
    set here [pwd]
    cd $dir
    set status [catch {gadsel::ngspice::start [file join $gadsel::test::root tests cases undefined_parameter.spice] \
        [file join $dir ngspice.log]} message]
    cd $here
    list $status [string match {ngspice: loading * failed: Undefined parameter \[abc\], and ngspice asked on stdin: *y/n*} $message] \
        $gadsel::ngspice::channel [ngspice_children]
} -result {1 1 {} {}}

test ngspice-ends-in-answer {a process that ends before the marker fails the command and is gone} -body {
    lassign [ngspice_session quit] status message
    list $status [string match {ngspice: the process ended during 'quit' after:*} $message] \
        $gadsel::ngspice::channel [ngspice_children]
} -result {1 1 {} {}}

# shell puts lines on ngspice's output as a command of its own would
test ngspice-question {a question in the middle of an answer ends the process} -body {
    lassign [ngspice_session {shell echo 'Overwrite the file? y/n'}] status message
    list $status $message $gadsel::ngspice::channel [ngspice_children]
} -result {1 {ngspice: 'shell echo 'Overwrite the file? y/n'' stopped at a question on stdin: Overwrite the file? y/n} {} {}}

test ngspice-answer-limit {an answer of more lines than the limit ends the process} -body {
    lassign [ngspice_session "shell yes | head -n [expr {3 * $gadsel::ngspice::limit}]"] status message
    list $status [string match {* printed more than * lines without its marker} $message] \
        $gadsel::ngspice::channel [ngspice_children]
} -result {1 1 {} {}}

cleanupTests
