# ----------------------------------------------------------------------------
# wdrv.test  Arguments, extraction and logic of gadsel_wdrv
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $gadsel::test::root lib extract.tcl]
namespace eval :: [list source [file join $gadsel::test::root lib sizes.tcl]]

# The driver takes the pitch and tracks of the leaf, so the leaf is built
# once and its row file copied into each case's folder.
set wdrv_leaf [gadsel::test::scratch]
gadsel::test::build gadsel_bit8t [gadsel::test::leaf {}] $wdrv_leaf

proc wdrv_sizes {changes} {
    set sizes $::gadsel::sizes::wdrv
    dict for {device value} $changes {
        if {$value eq "-"} {
            dict unset sizes $device
        } else {
            dict set sizes $device $value
        }
    }
    return [gadsel::test::sizes wdrv $sizes]
}

# Returns {status output folder}
proc wdrv_build {changes} {
    set out [gadsel::test::scratch]
    file mkdir [file join $out layout]
    set row [file join $::wdrv_leaf layout gadsel_bit8t.tcl]
    if {![file exists $row]} { error "the leaf was not built: no $row" }
    file copy $row [file join $out layout gadsel_bit8t.tcl]
    gadsel::test::build gadsel_wdrv [wdrv_sizes $changes] $out
}

proc wdrv_refused {changes words} {
    lassign [wdrv_build $changes] status output out
    set missing [lmap word $words { expr {[string first $word $output] < 0 ? $word : [continue]} }]
    list status [expr {$status != 0}] layout [file exists [file join $out mag gadsel_wdrv.mag]] missing $missing
}

proc wdrv_accepted {changes} {
    lassign [wdrv_build $changes] status output out
    list status $status layout [file exists [file join $out mag gadsel_wdrv.mag]]
}

set refused {status 1 layout 0 missing {}}
set accepted {status 0 layout 1}

# A call of the generator with its own pitch and tracks, outside the build
proc wdrv_direct {arguments} {
    set dir [gadsel::test::scratch]
    set script [file join $dir direct.tcl]
    set handle [open $script w]
    puts $handle [string map [list @ROOT@ $gadsel::test::root @ARGS@ $arguments] {
        cd @ROOT@
        foreach file {layout/rules.tcl layout/arguments.tcl layout/draw.tcl lib/sizes.tcl layout/wdrv.tcl} { source $file }
        if {[catch {gadsel_wdrv name direct {*}$gadsel::sizes::wdrv @ARGS@} message]} {
            puts "REFUSED $message"
        } else {
            puts "DRAWN"
        }
        quit -noprompt
    }]
    close $handle
    lindex [gadsel::test::magic $script] 1
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

test wdrv-width-below {MNO at 0.415 um is refused by diff/tap.2, naming MNO} -body {
    wdrv_refused {MNO {w 0.415 l 0.15 fingers 3}} {MNO {argument w 0.415} diff/tap.2}
} -result $refused

test wdrv-width-least {every device at 0.42 um is drawn} -body {
    wdrv_accepted [dict create {*}[concat {*}[lmap device {MND MNE MPD MPE MNO MPO} {
        list $device {w 0.42 l 0.15 fingers 1}
    }]]]
} -result $accepted

test wdrv-length-below {MPD at 0.145 um is refused by poly.1a, naming MPD} -body {
    wdrv_refused {MPD {w 0.84 l 0.145 fingers 1}} {MPD {argument l 0.145} poly.1a}
} -result $refused

test wdrv-fingers-zero {MNE with 0 fingers is refused, naming MNE} -body {
    wdrv_refused {MNE {w 0.84 l 0.15 fingers 0}} {MNE {argument fingers 0} {at least 1}}
} -result $refused

test wdrv-fingers-fraction {MPO with 1.5 fingers is refused} -body {
    wdrv_refused {MPO {w 0.84 l 0.15 fingers 1.5}} {MPO 1.5 {whole number}}
} -result $refused

test wdrv-not-number {a width that is not a number is refused} -body {
    wdrv_refused {MPE {w wide l 0.15 fingers 1}} {MPE wide {not a number}}
} -result $refused

test wdrv-missing-device {a missing device is refused, naming it} -body {
    wdrv_refused {MND -} {{missing argument MND}}
} -result $refused

test wdrv-missing-size {a device without its length is refused} -body {
    wdrv_refused {MNO {w 0.56 fingers 3}} {MNO {missing argument l} poly.1a}
} -result $refused

test wdrv-nand-fingers {MND in two fingers is refused, naming MND} -body {
    wdrv_refused {MND {w 0.42 l 0.15 fingers 2}} {MND {argument fingers 2} {only MNO and MPO}}
} -result $refused

test wdrv-output-fingers-differ {MPO with fingers other than MNO is refused} -body {
    wdrv_refused {MPO {w 0.84 l 0.15 fingers 2}} {MPO {argument fingers 2} {same finger count}}
} -result $refused

test wdrv-too-many-fingers {five output fingers do not fit the leaf pitch} -body {
    wdrv_refused {MNO {w 0.56 l 0.15 fingers 5} MPO {w 0.84 l 0.15 fingers 5}} {{argument pitch 3.080} {too narrow}}
} -result $refused

test wdrv-pitch-small {a pitch of 2.5 um is too small for the devices of lib/sizes.tcl} -body {
    string match {*REFUSED*argument pitch 2.5 um is too narrow*} [wdrv_direct {pitch 2.5 wbl 0.26 rbl 2.3}]
} -result 1

test wdrv-pitch-leaf {the same call at the leaf pitch is drawn} -body {
    string match {*DRAWN*} [wdrv_direct {pitch 3.08 wbl 0.26 rbl 2.81}]
} -result 1

test wdrv-wbl-edge {a WBL track too close to the cell edge is refused} -body {
    string match {*REFUSED*argument wbl 0.2 um*} [wdrv_direct {pitch 3.08 wbl 0.2 rbl 2.81}]
} -result 1

test wdrv-rbl-close {an RBL track on the WBL via pads is refused} -body {
    string match {*REFUSED*argument rbl 0.5 um*} [wdrv_direct {pitch 3.08 wbl 0.26 rbl 0.5}]
} -result 1

test wdrv-no-row {a driver built without the leaf's row is refused} -body {
    set out [gadsel::test::scratch]
    lassign [gadsel::test::build gadsel_wdrv [wdrv_sizes {}] $out] status
    list $status [file exists [file join $out mag gadsel_wdrv.mag]]
} -result {1 0}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

lassign [wdrv_build {}] status output wdrv_built

test wdrv-ties {every pfet body is on VDD and every nfet body on VSS} -body {
    set devices [gadsel::extract::devices [gadsel::test::extract $wdrv_built gadsel_wdrv]]
    list [llength $devices] [gadsel::extract::ties $devices]
} -result {10 {}}

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# Operating points of the extracted driver at tt for each D and WE, at both
# supplies. WBL must lie within a tenth of the supply of its rail.

proc wdrv_levels {folder} {
    set netlist [gadsel::test::extract $folder gadsel_wdrv]
    if {![file readable $netlist]} { error "no extracted driver in $folder" }
    set dir [gadsel::test::scratch]
    set lines [list "* gadsel_wdrv operating points" ".include [gadsel::test::header header_tt.spice $dir]" \
        ".include $netlist" "x1 d we wbl rbl vdd 0 gadsel_wdrv" \
        "vvdd vdd 0 0.7" "vd d 0 0" "vwe we 0 0" "vrbl rbl 0 0" ".control"]
    foreach supply {0.7 1.8} {
        foreach d {0 1} {
            foreach we {0 1} {
                lappend lines "alter vvdd dc = $supply" "alter vd dc = [expr {$d * $supply}]" \
                    "alter vwe dc = [expr {$we * $supply}]" "op" "let level = v(wbl)" \
                    "echo \"level $supply $d $we \$&level\""
            }
        }
    }
    lappend lines ".endc" ".end"
    set deck [file join $dir levels.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    regexp -all -inline -line {^level (\S+) (\d) (\d) (\S+)$} $output
}

test wdrv-levels {WBL is D and WE at 0.7 V and 1.8 V, within a tenth of the supply} -body {
    set faults {}
    set count 0
    foreach {line supply d we level} [wdrv_levels $wdrv_built] {
        incr count
        set rail [expr {$d && $we ? $supply : 0.0}]
        if {![string is double -strict $level] || abs($level - $rail) > 0.1 * $supply} {
            lappend faults "D $d WE $we at $supply V: WBL $level V, not $rail V"
        }
    }
    list $count $faults
} -result {8 {}}

cleanupTests
