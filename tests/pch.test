# ----------------------------------------------------------------------------
# pch.test  Argument limits and extraction of gadsel_pch
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $gadsel::test::root lib extract.tcl]

# The precharge takes its pitch and tracks from the leaf's row file, so the
# leaf is built once and its row file copied into every case's folder.
set leaf_out [gadsel::test::scratch]
gadsel::test::build gadsel_bit8t [gadsel::test::leaf {}] $leaf_out

proc pch_build {mp} {
    set out [gadsel::test::scratch]
    set row [file join $::leaf_out layout gadsel_bit8t.tcl]
    if {[file exists $row]} {
        file mkdir [file join $out layout]
        file copy $row [file join $out layout gadsel_bit8t.tcl]
    }
    set sizes [gadsel::test::sizes pch $mp]
    lassign [gadsel::test::build gadsel_pch $sizes $out] status output
    list $status $output $out
}

# Refused: the build ends non-zero, writes no layout, and names every word.
proc refused {mp words} {
    lassign [pch_build $mp] status output out
    set missing [lmap word $words { expr {[string first $word $output] < 0 ? $word : [continue]} }]
    list status [expr {$status != 0}] layout [file exists [file join $out mag gadsel_pch.mag]] missing $missing
}

proc accepted {mp} {
    lassign [pch_build $mp] status output out
    list status $status layout [file exists [file join $out mag gadsel_pch.mag]]
}

set refused {status 1 layout 0 missing {}}
set accepted {status 0 layout 1}

namespace eval :: [list source [file join $gadsel::test::root lib sizes.tcl]]
set chosen [dict get $::gadsel::sizes::pch MP]

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

test pch-width-below {W 0.415 um is refused by diff/tap.2} -body {
    refused {MP {w 0.415 l 0.15 fingers 1}} {MP {argument w 0.415} diff/tap.2}
} -result $refused

test pch-width-least {W 0.42 um is drawn} -body {
    accepted {MP {w 0.42 l 0.15 fingers 1}}
} -result $accepted

test pch-length-below {L 0.145 um is refused by poly.1a} -body {
    refused {MP {w 0.84 l 0.145 fingers 1}} {MP {argument l 0.145} poly.1a}
} -result $refused

test pch-fingers-zero {0 fingers are refused} -body {
    refused {MP {w 0.84 l 0.15 fingers 0}} {MP {argument fingers 0} {at least 1}}
} -result $refused

test pch-fingers-fraction {1.5 fingers are refused} -body {
    refused {MP {w 0.84 l 0.15 fingers 1.5}} {MP {argument fingers '1.5'} {whole number}}
} -result $refused

test pch-not-number {a width that is not a number is refused} -body {
    refused {MP {w wide l 0.15 fingers 1}} {MP {argument w 'wide'} {not a number} diff/tap.2}
} -result $refused

test pch-missing-length {a device without its length is refused} -body {
    refused {MP {w 0.84 fingers 1}} {MP {missing argument l} poly.1a}
} -result $refused

test pch-missing-device {sizes without MP are refused} -body {
    refused {} {{missing argument MP}}
} -result $refused

test pch-fingers-fit {five fingers of 0.15 um fit the leaf's pitch} -body {
    accepted {MP {w 0.42 l 0.15 fingers 5}}
} -result $accepted

test pch-fingers-wider {six fingers of 0.15 um do not fit the pitch} -body {
    refused {MP {w 0.42 l 0.15 fingers 6}} {MP {fingers 6 at l 0.15 um} 2.830 {pitch of 3.080 um} diff/tap.8}
} -result $refused

test pch-length-wider {one finger of 2.2 um does not fit the pitch} -body {
    refused {MP {w 0.42 l 2.2 fingers 1}} {MP {fingers 1 at l 2.2 um} 2.730 {pitch of 3.080 um}}
} -result $refused

test pch-no-row {a precharge built without the leaf's row is refused} -body {
    lassign [gadsel::test::build gadsel_pch [gadsel::test::sizes pch {MP {w 0.84 l 0.15 fingers 1}}]] status output out
    list $status [file exists [file join $out mag gadsel_pch.mag]]
} -result {1 0}

# ----------------------------------------------------------------------------
# Extraction at the chosen size
# ----------------------------------------------------------------------------

lassign [pch_build [list MP $chosen]] status output chosen_out

set netlist [gadsel::test::extract $chosen_out gadsel_pch]

test pch-device {the fingers form one pfet between VDD and RBL, gate on PCHB, body on VDD} -body {
    set devices [gadsel::extract::devices $netlist]
    set total 0.0
    set shapes {}
    foreach device $devices {
        lassign $device name model drain gate source body w l
        set total [expr {$total + $w}]
        lappend shapes [list $model [lsort [list $drain $source]] $gate $body $l]
    }
    list [lsort -unique $shapes] [format %.3f $total] [llength $devices]
} -result [list [list [list pfet_01v8 {RBL VDD} PCHB VDD [format %g [dict get $chosen l]]]] \
    [format %.3f [expr {[dict get $chosen w] * [dict get $chosen fingers]}]] [dict get $chosen fingers]]

# ----------------------------------------------------------------------------
# RBL held and released
# ----------------------------------------------------------------------------
# A precharge never overlaps a read, so with PCHB low RBL carries only the
# off current of the column, 0.19 nA for 16 leaves at ff, 85 C and 1.8 V
# with every M8 off. The load of 10 nA is fifty times that. With PCHB high
# the same load must pull RBL down, which shows the sense of the gate.

proc rbl_level {vdd pchb load} {
    set dir [gadsel::test::scratch]
    set handle [open $::netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt\s+gadsel_pch\s+(.*)$} $text -> ports]} {
        error "no gadsel_pch subcircuit in $::netlist"
    }
    set nets [dict create PCHB pchb WBL 0 RBL rbl VDD vdd VSS 0]
    set pins [lmap port $ports { dict get $nets $port }]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    set deck [file join $dir held.sp]
    set handle [open $deck w]
    puts $handle [join [list "* gadsel_pch holding RBL" \
        ".include [gadsel::test::header header_tt.spice $dir]" ".include $::netlist" \
        ".option abstol=1e-15 gmin=1e-16" \
        "xp $pins gadsel_pch" "vvdd vdd 0 $vdd" "vpchb pchb 0 $pchb" "iload rbl 0 $load" \
        ".control" "op" {echo "RBL_V $&v(rbl)"} ".endc" ".end"] \n]
    close $handle
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status || ![regexp -line {^RBL_V (\S+)$} $output -> level] || ![string is double -strict $level]} {
        error "no RBL level from ngspice:\n$output"
    }
    return $level
}

proc held {vdd} {
    set level [rbl_level $vdd 0 10n]
    expr {$level >= 0.9 * $vdd ? "held" : "RBL at $level V"}
}

proc released {vdd} {
    set level [rbl_level $vdd $vdd 10n]
    expr {$level < 0.5 * $vdd ? "released" : "RBL at $level V"}
}

test pch-held-0v7 {with PCHB low RBL stays within a tenth of 0.7 V of VDD with 10 nA drawn} -body {
    held 0.7
} -result held

test pch-held-1v8 {with PCHB low RBL stays within a tenth of 1.8 V of VDD with 10 nA drawn} -body {
    held 1.8
} -result held

test pch-released-0v7 {with PCHB high the same load pulls RBL below half of 0.7 V} -body {
    released 0.7
} -result released

test pch-released-1v8 {with PCHB high the same load pulls RBL below half of 1.8 V} -body {
    released 1.8
} -result released

cleanupTests
