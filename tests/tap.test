# ----------------------------------------------------------------------------
# tap.test  Well ties of gadsel_tap, found by extraction
# ----------------------------------------------------------------------------
# Stands in for the lvs item of the tap, which signoff refuses for a cell
# with no device.

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $gadsel::test::root lib extract.tcl]

proc built {} {
    set out [gadsel::test::scratch]
    foreach cell {gadsel_bit8t gadsel_tap} {
        gadsel::test::build $cell [gadsel::test::sizes tap {w 0.41}] $out
    }
    return $out
}

set out [built]

test ties-row {tap, leaf, tap: every pfet body on VDD and every nfet body on VSS} -body {
    set devices [gadsel::extract::devices [gadsel::test::row $out {gadsel_tap gadsel_bit8t gadsel_tap}]]
    list [llength $devices] [gadsel::extract::ties $devices]
} -result {8 {}}

test ties-one-side {one tap on the left ties the whole leaf} -body {
    set devices [gadsel::extract::devices [gadsel::test::row $out {gadsel_tap gadsel_bit8t}]]
    gadsel::extract::ties $devices
} -result {}

test ties-none {a leaf without taps leaves every body off the rails} -body {
    set devices [gadsel::extract::devices [gadsel::test::row $out {gadsel_bit8t}]]
    llength [gadsel::extract::ties $devices]
} -result 8

# The judge on devices written here, in both orders of good and bad.
test ties-judge-order {a wrong body is found first or last} -body {
    set good {X1 pfet_01v8 a b c VDD 0.42 0.15}
    set bad  {X2 nfet_01v8 a b c VPB 0.42 0.15}
    list [gadsel::extract::ties [list $good $bad]] [gadsel::extract::ties [list $bad $good]]
} -result {{{X2 (nfet_01v8) has its body on VPB, not VSS}} {{X2 (nfet_01v8) has its body on VPB, not VSS}}}

test ties-missing-file {no row netlist fails} -body {
    gadsel::extract::devices [file join $out none.spice]
} -returnCodes error -match glob -result {extract: no netlist at*}

cleanupTests
