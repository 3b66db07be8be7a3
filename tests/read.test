# ----------------------------------------------------------------------------
# read.test  Read and WL-low judging, access timing, hand check
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
set argv0 tests
source [file join $gadsel::test::root benches write.tcl]
source [file join $gadsel::test::root benches read.tcl]
source [file join $gadsel::test::root benches wl_low.tcl]

# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------
# Lines are given as points {time volts ...} in ns and V, joined by straight
# lines, so that every figure of the default read is known by hand at
# 1.8 V: RBL of column one falls 600 mV and RBL of column zero 50 mV in the
# 10 ns after RWL crosses half the supply at 2.05 ns, a swing of 55 mV/ns,
# which reaches 150 mV 2.7273 ns after the edge and 55 mV at the read time
# of 1 ns. Read 2 holds WL low for exactly the limit of lib/timing.tcl.

set vdd 1.8
set held_us [format %.5g [expr {[gadsel::timing::get 1.8 wl_low] * 1e6}]]

proc read_lines {} {
    set hold [expr {$::held_us * 1e3}]
    set end2 [expr {41.05 + $hold}]
    dict create \
        wl_sel   [list 0 1.8 2.0 1.8 2.1 0 23.1 0 23.2 1.8 41.0 1.8 41.1 0 [expr {$end2 - 0.05}] 0 [expr {$end2 + 0.05}] 1.8] \
        rwl_sel  [list 0 0 2.0 0 2.1 1.8 22.0 1.8 22.1 0 41.0 0 41.1 1.8 [expr {$end2 - 1.15}] 1.8 [expr {$end2 - 1.05}] 0] \
        pchb     [list 0 0 1.0 0 1.1 1.8 24.2 1.8 24.3 0 39.9 0 40.0 1.8 [expr {$end2 + 1.05}] 1.8 [expr {$end2 + 1.15}] 0] \
        rbl_one  [list 0 1.8 2.05 1.8 12.05 1.2 22.05 0 24.3 0 30 1.8 41.05 1.8 51.05 0 [expr {$end2 + 1.15}] 0 [expr {$end2 + 9}] 1.8] \
        rbl_zero [list 0 1.8 2.05 1.8 12.05 1.75 22.05 1.70 24.3 1.70 30 1.8] \
        end      [expr {$end2 + 60}]
}

# Value of points at time, flat beyond the last point
proc value {points time} {
    set previous {}
    foreach {t v} $points {
        if {$t >= $time} {
            if {$previous eq {}} { return $v }
            lassign $previous t0 v0
            if {$t == $t0} { return $v }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    lindex $points end
}

# A read.txt in a scratch folder. changes replaces lines by name, a leaf's
# q or qb included (xone.x3.q), and order gives the column order.
proc read_file {{changes {}} {order {}}} {
    set lines [read_lines]
    set end [dict get $lines end]
    dict unset lines end
    dict for {cell bit} [read::bits] {
        dict set lines $cell.q  [list 0 [expr {$bit ? 1.8 : 0.0}]]
        dict set lines $cell.qb [list 0 [expr {$bit ? 0.0 : 1.8}]]
    }
    dict for {name points} $changes { dict set lines $name $points }
    if {$order eq {}} { set order [lrange [read::names] 1 end] }
    set times [list 0 $end]
    dict for {name points} $lines {
        foreach {t v} $points { lappend times $t }
    }
    set times [lsort -real -unique $times]
    set rows [list [concat time $order]]
    foreach time $times {
        set row [list [format %.12g [expr {$time * 1e-9}]]]
        foreach name $order { lappend row [format %.9g [value [dict get $lines $name] $time]] }
        lappend rows $row
    }
    set path [file join [gadsel::test::scratch] read.txt]
    set handle [open $path w]
    puts $handle [join $rows \n]
    close $handle
    return $path
}

proc figures {path {vdd 1.8}} {
    lassign [read::judge $path $vdd] figures notes
    dict map {name value} $figures { format %.5g $value }
}

# ----------------------------------------------------------------------------
# Read figures
# ----------------------------------------------------------------------------

test read-figures {the drops, swing, read time and bits of a known read} -body {
    figures [read_file]
} -result "drop0_mv 600 leak_mv 50 swing_mv 550 t150_ns 2.7273 swing_read_mv 55 wl_low_us $held_us flips 0 bits_checked 64"

test read-column-order {columns in another order give the same figures} -body {
    set order [lreverse [lrange [read::names] 1 end]]
    figures [read_file {} $order]
} -result "drop0_mv 600 leak_mv 50 swing_mv 550 t150_ns 2.7273 swing_read_mv 55 wl_low_us $held_us flips 0 bits_checked 64"

test read-swing-order {the swing is the read-0 drop less the other, in both orders} -body {
    list [format %.4g [read::swing 0.6 0.05]] [format %.4g [read::swing 0.05 0.6]]
} -result {0.55 -0.55}

test read-cases-exchanged {a column one that holds while column zero falls gives a negative swing} -body {
    set lines [read_lines]
    set path [read_file [dict create rbl_one [dict get $lines rbl_zero] rbl_zero [dict get $lines rbl_one]]]
    lassign [read::judge $path 1.8] figures notes
    list [format %.4g [dict get $figures swing_mv]] [format %.4g [dict get $figures t150_ns]] $notes
} -result {-550 20 {{t150_ns is a lower bound: the swing stayed below 150.0 mV for the whole read window}}}

test read-swing-not-number {a drop that is not a number fails} -body {
    read::swing nan 0.05
} -returnCodes error -result {read: drop nan is not a number}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

test read-drop-from-fall {a drop timed from the falling edge of RWL is refused} -body {
    lassign [read::load [read_file]] index rows
    set fall [lindex [read::pulses $rows $index rwl_sel 1.8] 0 1]
    read::drop $rows $index rbl_one $fall 10e-9 1.8
} -returnCodes error -match glob -result {read: RWL is not high 1e-08 s after its edge at 2.205e-08 s}

test read-falling-edge-patch {the judging with drops timed from the falling edge does not pass} -body {
    # The copy finds lib/ beside its own folder, as the product does
    set dir [gadsel::test::scratch]
    file mkdir [file join $dir benches]
    file link -symbolic [file join $dir lib] [file join $gadsel::test::root lib]
    set copy [file join $dir benches read.tcl]
    set patch [file join $gadsel::test::root tests cases read_falling_edge.patch]
    exec patch -s -o $copy [file join $gadsel::test::root benches read.tcl] < $patch
    set child [interp create]
    $child eval [list set argv0 tests]
    $child eval [list source $copy]
    set status [catch {$child eval [list read::judge [read_file] 1.8]} result]
    interp delete $child
    expr {$status ? "refused: $result" : "figures: [dict get [lindex $result 0] drop0_mv]"}
} -match glob -result {refused: read: RWL is not high*}

test read-bad-direction {an edge that is neither a rise nor a fall, or a line neither high nor low, is refused} -body {
    lassign [read::load [read_file]] index rows
    list [catch {gadsel::bench::crossings $rows 1 0.9 up} first] $first \
        [catch {read::pulses $rows $index rwl_sel 1.8 on} second] $second
} -result {1 {bench: a crossing is a rise or a fall, not 'up'} 1 {read: a line is active high or low, not 'on'}}

test read-three-pulses {a transient with one read is refused} -body {
    set lines [read_lines]
    figures [read_file [dict create \
        rwl_sel [lrange [dict get $lines rwl_sel] 0 9] \
        wl_sel  [lrange [dict get $lines wl_sel] 0 9]]]
} -returnCodes error -match glob -result {read: the transient holds 1 RWL pulses and 1 WL pulses, not two reads}

test read-pchb-low {a read with the precharge still on is refused} -body {
    figures [read_file [dict create pchb {0 0 24.2 0 24.3 0 39.9 0 40.0 1.8 200000 1.8}]]
} -returnCodes error -match glob -result {read: *}

test read-precharge-short {a precharge 0.1 ns short of lib/timing.tcl is refused} -body {
    set lines [read_lines]
    figures [read_file [dict create pchb [lreplace [dict get $lines pchb] 2 5 0.9 0 1.0 1.8]]]
} -returnCodes error -result {read: the precharge that ends at 9.5e-10 s lasts 9.5e-10 s, less than the 1e-9 s of lib/timing.tcl}

test read-wl-high {a read with WL high is refused} -body {
    set lines [read_lines]
    figures [read_file [dict create wl_sel [lreplace [dict get $lines wl_sel] 4 7 2.4 0 23.1 0]]]
} -returnCodes error -match glob -result {read: WL is not low through the RWL pulse at 2.05e-09 s}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test read-hold-short {read 2 held 1 ns less than lib/timing.tcl is refused} -body {
    set lines [read_lines]
    set points [dict get $lines wl_sel]
    set points [lreplace $points end-3 end-3 [expr {[lindex $points end-3] - 1}]]
    set points [lreplace $points end-1 end-1 [expr {[lindex $points end-1] - 1}]]
    figures [read_file [dict create wl_sel $points]]
} -returnCodes error -match glob -result "read: read 2 holds WL low for * s, less than the [gadsel::timing::get 1.8 wl_low] s of lib/timing.tcl"

test read-precharge-edge {RBL at 0.9 VDD when RWL rises is precharged, 1 mV below it is not} -body {
    set low [expr {0.9 * 1.8}]
    set at  [list 0 1.8 2.05 1.8 12.05 1.2 22.05 0 24.3 0 30 $low 41.05 $low 51.05 0]
    set under [list 0 1.8 2.05 1.8 12.05 1.2 22.05 0 24.3 0 30 [expr {$low - 0.001}] 41.05 [expr {$low - 0.001}] 51.05 0]
    list [dict get [figures [read_file [dict create rbl_one $at]]] flips] \
        [catch {figures [read_file [dict create rbl_one $under]]} message] $message
} -result {0 1 {read: rbl_one was not precharged when RWL rose at 4.105e-08 s}}

test read-bit-edge {a leaf at 0.6 VDD holds a 1 and 1 mV below it has lost it} -body {
    set high [expr {0.6 * 1.8}]
    set held [figures [read_file [dict create xone.x0.q [list 0 1.8 60 1.8 61 $high]]]]
    set path [read_file [dict create xone.x0.q [list 0 1.8 60 1.8 61 [expr {$high - 0.001}]]]]
    lassign [read::judge $path 1.8] lost notes
    list [dict get $held flips] [dict get $lost flips] $notes
} -result {0 1 {{bits lost: xone.x0}}}

test read-flip-after-hold {a leaf that flips in read 2 counts once} -body {
    set path [read_file [dict create xzero.x0.q {0 0 50000 0 50001 1.8} xzero.x0.qb {0 1.8 50000 1.8 50001 0}]]
    lassign [read::judge $path 1.8] figures notes
    list [dict get $figures flips] $notes
} -result {1 {{bits lost: xzero.x0}}}

test read-not-stored {a leaf that did not hold its bit before read 1 is refused} -body {
    figures [read_file [dict create xone.x5.q {0 1.8} xone.x5.qb {0 0}]]
} -returnCodes error -result {read: before read 1 xone.x5 did not hold the bit the bench stored}

test read-unknown-supply {a supply without timing is refused} -body {
    figures [read_file] 1.2
} -returnCodes error -result {timing: no timing for a supply of 1.2 V}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

test read-missing-file {a missing result file fails} -body {
    read::judge /nonexistent/read.txt 1.8
} -returnCodes error -match glob -result {read: no result file at*}

test read-garbled-value {a value that is not a number fails} -body {
    set path [read_file]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub {1\.8 } $text {abc }]
    close $handle
    read::judge $path 1.8
} -returnCodes error -match glob -result {read: line 2 * holds abc, which is not a number}

test read-missing-column {a file without one leaf's QB fails} -body {
    set order [lsearch -all -inline -not -exact [lrange [read::names] 1 end] xzero.x7.qb]
    read::judge [read_file {} $order] 1.8
} -returnCodes error -match glob -result {read: * has the columns*}

test read-cut-row {a row with a value missing fails} -body {
    set path [read_file]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lset lines 3 [lrange [lindex $lines 3] 0 end-1]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    read::judge $path 1.8
} -returnCodes error -match glob -result {read: line 4 * holds 69 values, not 70}

test read-deck-options {a deck without the solver settings fails} -body {
    set path [file join [gadsel::test::scratch] run.sp]
    set handle [open $path w]
    puts $handle "* deck\n.option abstol=1e-12 gmin=1e-12\n.option method=gear\n.end"
    close $handle
    read::deck $path 1
} -returnCodes error -match glob -result {read: * does not hold '.option abstol=1e-15 gmin=1e-16'}

# ----------------------------------------------------------------------------
# WL-low survival
# ----------------------------------------------------------------------------
# WL falls at 1 ns. Points as in read_file, in us.

proc wl_low_file {changes {header {}}} {
    set lines [dict create \
        wl {0 0.7 0.001 0.7 0.0015 0} rwl {0 0 0.001 0 0.0015 0.7} \
        x0.q {0 0} x0.qb {0 0.7} x1.q {0 0.7} x1.qb {0 0}]
    dict for {name points} $changes { dict set lines $name $points }
    set times {0 1000}
    dict for {name points} $lines { foreach {t v} $points { lappend times $t } }
    set names {wl rwl x0.q x0.qb x1.q x1.qb}
    if {$header eq {}} { set header [concat time $names] }
    set rows [list $header]
    foreach time [lsort -real -unique $times] {
        set row [list [format %.12g [expr {$time * 1e-6}]]]
        foreach name $names { lappend row [format %.9g [value [dict get $lines $name] $time]] }
        lappend rows $row
    }
    set path [file join [gadsel::test::scratch] wl_low.txt]
    set handle [open $path w]
    puts $handle [join $rows \n]
    close $handle
    return $path
}

proc survivals {path} {
    lmap entry [wl_low::survival $path 0.7] {
        lassign $entry cell seconds lower
        list $cell [format %.5g [expr {$seconds * 1e6}]] $lower
    }
}

test wl-low-crossing {a stored 0 lost when Q crosses half the supply} -body {
    survivals [wl_low_file {x0.q {0 0 0.00125 0 100 0.2 120 0.5}}]
} -result {{x0 110 0} {x1 1000 1}}

test wl-low-qb-first {QB of a stored 0 falling first sets the time} -body {
    survivals [wl_low_file {x0.q {0 0 0.00125 0 100 0.2 120 0.5} x0.qb {0 0.7 0.00125 0.7 50 0.7 60 0.1}}]
} -result {{x0 55.832 0} {x1 1000 1}}

test wl-low-one-lost {a stored 1 lost when Q falls} -body {
    survivals [wl_low_file {x1.q {0 0.7 0.00125 0.7 300 0.7 400 0.0}}]
} -result {{x0 1000 1} {x1 350 0}}

test wl-low-shortest-order {the shorter survival is taken in either order} -body {
    list [wl_low::shortest {{x0 1e-4 0} {x1 2e-4 1}}] [wl_low::shortest {{x1 2e-4 1} {x0 1e-4 0}}]
} -result {{x0 1e-4 0} {x0 1e-4 0}}

test wl-low-not-held {a leaf that did not hold its bit when WL fell is refused} -body {
    survivals [wl_low_file {x0.q {0 0.7} x0.qb {0 0}}]
} -returnCodes error -match glob -result {wl_low: x0 did not hold 0 when WL fell*}

test wl-low-missing {a missing result file fails} -body {
    wl_low::survival /nonexistent/wl_low.txt 0.7
} -returnCodes error -match glob -result {wl_low: no result file at*}

test wl-low-header {columns in another order fail} -body {
    survivals [wl_low_file {} {time rwl wl x0.q x0.qb x1.q x1.qb}]
} -returnCodes error -match glob -result {wl_low: * has the columns*}

test wl-low-negative {a negative survival is refused} -body {
    wl_low::shortest {{x0 -1e-6 0}}
} -returnCodes error -result {wl_low: -1e-6 s is no survival time}

# ----------------------------------------------------------------------------
# Access timing
# ----------------------------------------------------------------------------

test timing-table {the table holds every time at both supplies} -body {
    list [dict keys [gadsel::timing::at 0.7]] [dict keys [gadsel::timing::at 1.8]]
} -result {{precharge read wl_low write settle setup edge gap} {precharge read wl_low write settle setup edge gap}}

test timing-refused {a table with a missing, unknown or bad time is refused} -body {
    lmap table {
        {0.7 {precharge 1 read 1 wl_low 1 write 1 settle 1 setup 1 edge 1}}
        {0.7 {precharge 1 read 1 wl_low 1 write 1 settle 1 setup 1 edge 1 gap 1 pulse 1}}
        {0.7 {precharge 1 read 0 wl_low 1 write 1 settle 1 setup 1 edge 1 gap 1}}
        {0.7 {precharge 1 read nan wl_low 1 write 1 settle 1 setup 1 edge 1 gap 1}}
        {0.7}
    } { catch {gadsel::timing::check $table} message; set message }
} -result {{timing: gap appears 0 times at 0.7 V} {timing: unknown time pulse at 0.7 V} {timing: read at 0.7 V is '0', not a positive time} {timing: read at 0.7 V is 'nan', not a positive time} {timing: the table is not pairs of a supply and its times}}

test timing-spice {three supplies nest in order} -body {
    set saved $gadsel::timing::table
    set gadsel::timing::table {
        1.8 {precharge 3 read 3 wl_low 3 write 3 settle 3 setup 3 edge 3 gap 3}
        0.7 {precharge 1 read 1 wl_low 1 write 1 settle 1 setup 1 edge 1 gap 1}
        1.2 {precharge 2 read 2 wl_low 2 write 2 settle 2 setup 2 edge 2 gap 2}
    }
    set gadsel::timing::checked {}
    set lines [gadsel::timing::spice]
    set gadsel::timing::table $saved
    set gadsel::timing::checked {}
    lindex [split $lines \n] 1
} -result {.param t_read = {vdd < 0.95 ? 1 : vdd < 1.5 ? 2 : 3}}

# WL low in a read: the read window of read 1 and its closing edges, and the
# gaps of a write between WL and WWL edges (write::events)
test timing-wl-low-covers {the WL-low limit exceeds every access at each supply} -body {
    set found {}
    foreach vdd {0.7 1.8} {
        set entry [gadsel::timing::at $vdd]
        dict with entry {}
        set window [expr {max(2 * $read, 20e-9) + 2 * $edge + $gap}]
        set write [write::timing $vdd]
        lassign [write::events 0 [dict get $write pulse] [dict get $write edge] [dict get $write gap]] \
            wl_fall - wwl_rise wwl_fall wl_rise
        set gaps [list [expr {$wwl_rise - $wl_fall}] [expr {$wl_rise - $wwl_fall}]]
        lappend found [expr {$wl_low > $window && $wl_low > [tcl::mathfunc::max {*}$gaps]}]
    }
    set found
} -result {1 1}

# The own rows of signoff/gadsel.toml hold the bench to the table
test timing-rows {the read-time and WL-low rows carry the times of lib/timing.tcl} -body {
    set text [gadsel::bench::slurp [file join $gadsel::test::root signoff gadsel.toml]]
    set found {}
    foreach {row key scale vdd name} {
        read_time_1v8 max 1e9 1.8 read    read_time_0v7 max 1e9 0.7 read
        read_time_mc_0v7 max 1e9 0.7 read
        wl_low_1v8 min 1e6 1.8 wl_low     wl_low_0v7 min 1e6 0.7 wl_low
        wl_low_mc_1v8 min 1e6 1.8 wl_low  wl_low_mc_0v7 min 1e6 0.7 wl_low
    } {
        if {![regexp "name\\s*=\\s*\"$row\"\[^\\\[\]*?\\n$key\\s*=\\s*(\\S+)" $text -> limit]} {
            lappend found "$row has no $key"
            continue
        }
        set wanted [expr {[gadsel::timing::get $vdd $name] * $scale}]
        if {abs($limit - $wanted) > 1e-9 * $wanted} { lappend found "$row $limit, not $wanted" }
    }
    set found
} -result {}

# ----------------------------------------------------------------------------
# Testbench netlists
# ----------------------------------------------------------------------------

test deck-without-cace {the deck that signoff runs holds no CACE block, the testbench does} -body {
    set deck [gadsel::bench::slurp [file join $gadsel::test::root build deck gadsel_read_tb.spice]]
    set dir [gadsel::test::scratch]
    set here [pwd]
    cd $gadsel::test::root
    exec xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl {set undo_type memory} \
        -o $dir -N read_tb.spice xschem/gadsel_read_tb.sch 2>@1
    cd $here
    set testbench [gadsel::bench::slurp [file join $dir read_tb.spice]]
    list [string match *CACE\{* $deck] [string match *.lib\ CACE\{PDK_ROOT\}* $testbench] \
        [regexp {wrdata read.txt} $deck] [regexp {\.ic v\(xone\.x0\.q\)=\{vdd\}} $deck]
} -result {0 1 1 1}

# ----------------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------------
# The swing at ss, -40 C, 0.7 V, 10 ns after RWL rises, where it is about a
# fiftieth of the supply, against the read current of an operating point of
# the extracted leaf (WL low, RWL and RBL at VDD) times 10 ns over the RBL
# capacitance of the extracted column at 100 MHz in hold. The hand figure
# leaves out the dip of Q when WL falls, which M1 restores slowly at -40 C
# and which lowers the read current by about a sixth.

proc hand_deck {name body} {
    set dir [gadsel::test::scratch]
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @ROOT@ $gadsel::test::root] "* $name
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include @ROOT@/build/extracted/gadsel_bit8t.spice
.include @ROOT@/build/extracted/gadsel_pch.spice
.param vdd=0.7
.option abstol=1e-15 gmin=1e-16
$body
.end"]
    close $handle
    # ngspice leaves bsim4v5.out in its working folder
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    if {$status} { error "hand: ngspice failed on $name:\n$output" }
    if {![regexp -line {^result = (\S+)} $output -> value]} {
        error "hand: ngspice printed no result for $name:\n$output"
    }
    return $value
}

test read-hand-check {the swing and the drop at 10 ns lie near I t / C} -body {
    set here [pwd]
    cd $gadsel::test::root
    exec signoff extract signoff/gadsel.toml gadsel_bit8t gadsel_pch
    catch {exec signoff sim signoff/gadsel.toml read --corner ss --samples 0 --at vdd=0.7 \
        --out [gadsel::test::scratch] 2>@1} output
    cd $here
    if {![regexp -line {^read ss vdd=0\.7: drop0_mv=(\S+), leak_mv=(\S+), swing_mv=([^,]+),} $output -> drop0 leak swing]} {
        error "no read figures at ss:\n$output"
    }
    set current [hand_deck current {
x0 0 0 vdd 0 rbl vdd 0 vdd 0 gadsel_bit8t
vvdd vdd 0 {vdd}
vrbl rbl 0 {vdd}
.nodeset v(x0.q)={vdd} v(x0.qb)=0
.control
op
let result = -vrbl#branch
print result
.endc}]
    set rows {}
    for {set row 0} {$row < 16} {incr row} {
        append rows "x$row vdd 0 0 0 rbl vdd 0 vdd 0 gadsel_bit8t\n"
    }
    set capacitance [hand_deck capacitance "$rows
xp vdd 0 rbl vdd 0 gadsel_pch
vvdd vdd 0 {vdd}
vrbl rbl 0 dc {vdd} ac 1
.control
ac lin 1 100meg 100meg
let result = imag(-i(vrbl)) / (2 * pi * 100e6)
print result
.endc"]
    set hand [expr {$current * 10e-9 / $capacitance * 1e3}]
    puts [format "read-hand-check: I %.4g nA, C %.4g fF, I t / C %.4g mV, swing %s mV, drop0 %s mV" \
        [expr {$current * 1e9}] [expr {$capacitance * 1e15}] $hand $swing $drop0]
    list [expr {$hand < 70}] [expr {abs($swing / $hand - 1) < 0.25}] [expr {abs($drop0 / $hand - 1) < 0.35}]
} -result {1 1 1}

cleanupTests
