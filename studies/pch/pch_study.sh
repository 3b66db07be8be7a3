#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pch_study.sh  Sizing study of the RBL precharge on a 16-leaf column
# ----------------------------------------------------------------------------
set -euo pipefail

# Arguments
# corners runs the precharge of lib/sizes.tcl from build/extracted,
# candidates builds and extracts each candidate into build/study/pch first
usage="usage: studies/pch/pch_study.sh [all|candidates|corners] [JOBS]"
mode=${1:-all}
jobs=${2:-2}
case $mode in all|candidates|corners) ;; *) echo "$usage" >&2; exit 1 ;; esac
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
leaf=$PWD/build/extracted/gadsel_bit8t.spice
pch=$PWD/build/extracted/gadsel_pch.spice
out=$PWD/build/study/pch
for file in "$leaf" "$pch" build/layout/gadsel_bit8t.tcl; do
    [ -s "$file" ] || { echo "pch_study: $file is missing (make views, then signoff extract)" >&2; exit 1; }
done
mkdir -p "$out"
start=$(date +%s)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
leaves=16
edge=1e-10
delay=1e-9
corners="tt:27 ss:-40 ff:85 sf:-40 fs:85"
supplies="0.7 1.8"
storages="mix q1 q0"
candidates="0.84:1 0.84:2 0.84:4 1.0:4 0.84:5 1.26:4"
length=0.15

# Kit header of each corner
# Gear's method, because the trapezoidal rule rings on the step of PCHB into
# the column
method=".option method=gear"
declare -A kits
for corner in $corners; do
    kits[$corner]="$(tclsh lib/header.tcl "${corner%%:*}" "${corner##*:}")
$method"
done
kit_of() {
    [ -n "${kits[$1:$2]:-}" ] || { echo "pch_study: no kit header for $1 at $2 C" >&2; exit 1; }
    echo "${kits[$1:$2]}"
}

# Stop time and largest step of the restore transient at each supply
stop_of() { case $1 in 0.7) echo 20e-6 ;; *) echo 50e-9 ;; esac; }
step_of() { case $1 in 0.7) echo 0.5e-9 ;; *) echo 1e-12 ;; esac; }

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Column of leaves in hold: WL at VDD, WWL, RWL and WBL at 0
column() {
    local i
    for ((i = 1; i <= leaves; i++)); do
        echo "xl$i wl 0 0 0 rbl vdd 0 vdd 0 gadsel_bit8t"
    done
}

# Stored bits: mix alternates, q1 stores Q=1 (QB=0) everywhere, q0 Q=0
storage_ic() {
    local storage=$1 vdd=$2 i q
    for ((i = 1; i <= leaves; i++)); do
        case $storage in
            mix) q=$(( i % 2 )) ;;
            q1)  q=1 ;;
            q0)  q=0 ;;
        esac
        if [ $q = 1 ]; then echo ".ic v(xl$i.q)=$vdd v(xl$i.qb)=0"; else echo ".ic v(xl$i.q)=0 v(xl$i.qb)=$vdd"; fi
    done
}

# Restore of RBL from 0 V after PCHB falls
restore_deck() {
    local netlist=$1 corner=$2 temperature=$3 vdd=$4 storage=$5 step=$6
    cat <<DECK
* gadsel_pch restore of a $leaves-leaf RBL
$(kit_of "$corner" "$temperature")
.include $leaf
.include $netlist
vdd vdd 0 $vdd
vwl wl 0 $vdd
vpchb pchb 0 pwl(0 $vdd $delay $vdd $(awk -v d=$delay -v e=$edge 'BEGIN { print d + e }') 0)
xp pchb 0 rbl vdd 0 gadsel_pch
$(column)
.ic v(rbl)=0
$(storage_ic "$storage" "$vdd")
.control
stop when v(rbl) > $(awk -v v=$vdd 'BEGIN { print 0.95 * v }')
tran 10p $(stop_of "$vdd") 0 $step
meas tran fall when v(pchb)=$(awk -v v=$vdd 'BEGIN { print v / 2 }') fall=1
meas tran full when v(rbl)=$(awk -v v=$vdd 'BEGIN { print 0.9 * v }') rise=1
let restore_ns = (full - fall)*1e9
echo "result restore_ns \$&restore_ns"
let last = length(v(rbl)) - 1
$(for ((i = 1; i <= leaves; i++)); do printf 'let q = v(xl%d.q)[last]\necho "result q %d $&q"\n' $i $i; done)
.endc
.end
DECK
}

# One leaf read (RWL at VDD, Q=1) against the precharge, and the same
# leaf's read current with RBL held a tenth of the supply below VDD
contention_deck() {
    local netlist=$1 corner=$2 temperature=$3 vdd=$4
    cat <<DECK
* gadsel_pch against one read
$(kit_of "$corner" "$temperature")
.include $leaf
.include $netlist
vdd vdd 0 $vdd
xp 0 0 rbl vdd 0 gadsel_pch
xr vdd 0 vdd 0 rbl vdd 0 vdd 0 gadsel_bit8t
xc vdd 0 vdd 0 rbl_held vdd 0 vdd 0 gadsel_bit8t
vheld rbl_held 0 $(awk -v v=$vdd 'BEGIN { print 0.9 * v }')
.nodeset v(xr.q)=$vdd v(xr.qb)=0 v(xc.q)=$vdd v(xc.qb)=0
.control
op
echo "result rbl_v \$&v(rbl)"
echo "result read_ua \$&i(vheld)"
echo "result qb_v \$&v(xr.qb)"
.endc
.end
DECK
}

# What the precharge costs the read: its capacitance on RBL and its leakage
# with PCHB at VDD. The inductor holds RBL's bias at DC and is open at 100 MHz.
cost_deck() {
    local netlist=$1 corner=$2 temperature=$3 vdd=$4
    cat <<DECK
* gadsel_pch load on RBL
$(kit_of "$corner" "$temperature")
.include $leaf
.include $netlist
vdd vdd 0 $vdd
vwl wl 0 $vdd
xp vdd 0 rbl_p vdd 0 gadsel_pch
vbp bias_p 0 $vdd
lp bias_p rbl_p 1e6
ip 0 rbl_p dc 0 ac 1
$(column | sed 's/ rbl / rbl_c /')
vbc bias_c 0 $vdd
lc bias_c rbl_c 1e6
ic 0 rbl_c dc 0 ac 1
xk vdd 0 rbl_k vdd 0 gadsel_pch
vk rbl_k 0 $(awk -v v=$vdd 'BEGIN { print v - 0.15 }')
xr vdd 0 vdd 0 rbl_r vdd 0 vdd 0 gadsel_bit8t
vr rbl_r 0 $(awk -v v=$vdd 'BEGIN { print v - 0.15 }')
.nodeset $(for ((i = 1; i <= leaves; i++)); do printf 'v(xl%d.q)=%s v(xl%d.qb)=0 ' $i $vdd $i; done) v(xr.q)=$vdd v(xr.qb)=0
.control
op
echo "result leak_na \$&i(vk)"
echo "result read_ua \$&i(vr)"
ac lin 1 100meg 100meg
let pch = real(1/(2*pi*frequency*mag(v(rbl_p))))
let load = real(1/(2*pi*frequency*mag(v(rbl_c))))
echo "result pch_ff \$&pch"
echo "result column_ff \$&load"
.endc
.end
DECK
}

# Current into RBL and capacitance on it at 64 levels from 0 V to 0.9 VDD,
# with PCHB low, for the restore time by integration of C dV / I
hand_deck() {
    local netlist=$1 corner=$2 temperature=$3 vdd=$4
    cat <<DECK
* gadsel_pch restore by hand
$(kit_of "$corner" "$temperature")
.include $leaf
.include $netlist
vdd vdd 0 $vdd
vwl wl 0 $vdd
xp 0 0 rbl vdd 0 gadsel_pch
$(column)
vb bias 0 0
lb bias rbl 1e6
ib 0 rbl dc 0 ac 1
.nodeset $(for ((i = 1; i <= leaves; i++)); do printf 'v(xl%d.q)=%s v(xl%d.qb)=0 ' $i $vdd $i; done)
.control
$(for ((point = 0; point < 64; point++)); do
    level=$(awk -v k=$point -v v="$vdd" 'BEGIN { printf "%.6g", k * 0.9 * v / 63 }')
    printf 'alter vb dc = %s\nop\nlet supplied = i(vb)\necho "result current %s $&supplied"\n' "$level" "$level"
    printf 'ac lin 1 100meg 100meg\nlet capacitance = real(1/(2*pi*frequency*mag(v(rbl))))\n'
    printf 'echo "result capacitance %s $&capacitance"\n' "$level"
done)
.endc
.end
DECK
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Each deck runs in a folder of its own, whose .spiceinit keeps ngspice to
# one thread. A deck counts only when every result line it promises came out.
work=$out/runs
rm -rf "$work"
mkdir -p "$work"
queue=$work/queue
: > "$queue"

add() {
    local name=$1
    mkdir -p "$work/$name"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$work/$name/.spiceinit"
    cat > "$work/$name/deck.sp"
    echo "$name" >> "$queue"
}

run_queue() {
    xargs -P "$jobs" -I{} sh -c 'cd "$1" && ngspice -b deck.sp > deck.log 2>&1 || echo failed > status' _ "$work/{}" < "$queue"
    local name
    while read -r name; do
        if [ -e "$work/$name/status" ] || grep -qi '^error' "$work/$name/deck.log"; then
            echo "pch_study: ngspice failed on $name" >&2
            tail -20 "$work/$name/deck.log" >&2
            exit 1
        fi
    done < "$queue"
    : > "$queue"
}

result() {
    awk -v key="$2" '$1 == "result" && $2 == key { print $3; found = 1 } END { if (!found) exit 1 }' "$work/$1/deck.log" ||
        { echo "pch_study: no $2 in $1" >&2; exit 1; }
}

scaled() {
    local value
    value=$(result "$1" "$2")
    awk -v v="$value" -v f="$3" 'BEGIN { print v * f }'
}

# Restore time, with every leaf still on its bit
restore() {
    local name=$1 bad
    bad=$(awk -v vdd="$2" -v storage="$3" '$1 == "result" && $2 == "q" {
        want = storage == "q1" ? 1 : storage == "q0" ? 0 : $3 % 2
        if ((want && $4 < 0.9 * vdd) || (!want && $4 > 0.1 * vdd)) print $3
    }' "$work/$name/deck.log")
    [ "$(grep -c '^result q ' "$work/$name/deck.log")" = "$leaves" ] || { echo "pch_study: $name lost its leaves" >&2; exit 1; }
    [ -z "$bad" ] || { echo "pch_study: leaves $bad of $name changed their bit" >&2; exit 1; }
    result "$name" restore_ns
}

# Sizes of the precharge in an extracted netlist: total W, L and finger count
extracted_size() {
    awk 'tolower($0) ~ /pfet_01v8/ {
        for (i = 1; i <= NF; i++) { if ($i ~ /^w=/) w += substr($i, 3); if ($i ~ /^l=/) l = substr($i, 3) }
        n++ }
        END { if (!n) exit 1; printf "%.3f %s %d\n", w, l, n }' "$1"
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# Each is drawn, netlisted and extracted as the cell of the library would be.
if [ "$mode" != corners ]; then
    magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
    for candidate in $candidates; do
        width=${candidate%%:*}
        fingers=${candidate##*:}
        name=MP_${width}_$fingers
        views=$out/$name
        rm -rf "$views"
        mkdir -p "$views/layout" "$views/netlist" "$views/log"
        cp build/layout/gadsel_bit8t.tcl "$views/layout/gadsel_bit8t.tcl"
        { cat lib/sizes.tcl; echo "set gadsel::sizes::pch {MP {w $width l $length fingers $fingers}}"; } > "$views/sizes.tcl"
        GADSEL_CELL=gadsel_pch GADSEL_OUT=$views GADSEL_SIZES=$views/sizes.tcl $magic layout/build.tcl \
            > "$views/log/gadsel_pch.magic" 2>&1 && tclsh layout/saved.tcl "$views" gadsel_pch ||
            { echo "pch_study: build of $name failed" >&2; tail -3 "$views/log/gadsel_pch.magic" >&2; exit 1; }
        GADSEL_SIZES=$views/sizes.tcl xschem -n -s -q -x -r --rcfile xschem/xschemrc \
            --tcl 'set lvs_netlist 1; set undo_type memory' -o "$views/netlist" -N gadsel_pch.spice xschem/gadsel_pch.sch \
            > "$views/log/gadsel_pch.xschem" 2>&1 && [ -s "$views/netlist/gadsel_pch.spice" ] ||
            { echo "pch_study: netlist of $name failed" >&2; exit 1; }
        signoff extract signoff/gadsel.toml -D views="$views" --out "$views/signoff" --to "$views/extracted" gadsel_pch \
            > "$views/log/extract.txt" 2>&1 && [ -s "$views/extracted/gadsel_pch.spice" ] ||
            { echo "pch_study: extraction of $name failed" >&2; tail -5 "$views/log/extract.txt" >&2; exit 1; }
        netlist=$views/extracted/gadsel_pch.spice
        for vdd in $supplies; do
            restore_deck "$netlist" ss -40 "$vdd" q1 "$(step_of "$vdd")" | add "$name-restore-$vdd"
            restore_deck "$netlist" sf -40 "$vdd" q1 "$(step_of "$vdd")" | add "$name-restore-sf-$vdd"
            contention_deck "$netlist" tt 27 "$vdd" | add "$name-contention-$vdd"
            for corner in ff:85 fs:85; do
                cost_deck "$netlist" "${corner%%:*}" "${corner##*:}" "$vdd" | add "$name-cost-${corner%%:*}-$vdd"
            done
        done
    done
    run_queue

    echo "Candidates, L $length um: restore at ss and sf, -40 C, with every leaf at Q=1, RBL against one"
    echo "read at tt 27 C, capacitance and leakage (RBL 150 mV below VDD) at fs 85 C"
    printf '%-6s %-7s %-6s %10s %10s %10s %10s %9s %9s %9s %9s %9s %9s\n' \
        W fingers W_tot ss_0v7 sf_0v7 ss_1v8 sf_1v8 rbl_0v7 rbl_1v8 pch_ff column_ff leak_0v7 leak_1v8
    printf '%-6s %-7s %-6s %10s %10s %10s %10s %9s %9s %9s %9s %9s %9s\n' \
        um "" um ns ns ns ns V V fF fF nA nA
    for candidate in $candidates; do
        width=${candidate%%:*}
        fingers=${candidate##*:}
        name=MP_${width}_$fingers
        size=$(extracted_size "$out/$name/extracted/gadsel_pch.spice")
        slow=$(restore "$name-restore-0.7" 0.7 q1)
        fast=$(restore "$name-restore-1.8" 1.8 q1)
        slow_sf=$(restore "$name-restore-sf-0.7" 0.7 q1)
        fast_sf=$(restore "$name-restore-sf-1.8" 1.8 q1)
        low=$(result "$name-contention-0.7" rbl_v)
        high=$(result "$name-contention-1.8" rbl_v)
        own=$(scaled "$name-cost-fs-1.8" pch_ff 1e15)
        load=$(scaled "$name-cost-fs-1.8" column_ff 1e15)
        leak_low=$(scaled "$name-cost-fs-0.7" leak_na 1e9)
        leak_high=$(scaled "$name-cost-fs-1.8" leak_na 1e9)
        printf '%-6s %-7s %-6s %10.4g %10.4g %10.4g %10.4g %9.4f %9.4f %9.3f %9.3f %9.3g %9.3g\n' "$width" "$fingers" \
            "${size%% *}" "$slow" "$slow_sf" "$fast" "$fast_sf" "$low" "$high" "$own" "$load" "$leak_low" "$leak_high"
    done
    echo
fi

# ----------------------------------------------------------------------------
# Chosen size at the five corners
# ----------------------------------------------------------------------------
if [ "$mode" != candidates ]; then
    size=$(extracted_size "$pch") || { echo "pch_study: no pfet in $pch" >&2; exit 1; }
    read -r total drawn_length count <<< "$size"
    size=$(tclsh <<'TCL'
source lib/sizes.tcl
set mp [dict get $gadsel::sizes::pch MP]
puts "[dict get $mp w] [dict get $mp l] [dict get $mp fingers]"
TCL
)
    read -r chosen_width chosen_length chosen_fingers <<< "$size"
    awk -v a="$total" -v b="$chosen_width" -v f="$chosen_fingers" -v l="$chosen_length" -v lx="$drawn_length" \
        'BEGIN { exit !(a - b * f < 1e-6 && b * f - a < 1e-6 && l - lx < 1e-6 && lx - l < 1e-6) }' ||
        { echo "pch_study: $pch holds W $total L $drawn_length, not the $chosen_fingers x $chosen_width / $chosen_length of lib/sizes.tcl; run signoff extract" >&2; exit 1; }

    for corner in $corners; do
        for vdd in $supplies; do
            for storage in $storages; do
                restore_deck "$pch" "${corner%%:*}" "${corner##*:}" "$vdd" "$storage" "$(step_of "$vdd")" \
                    | add "restore-${corner%%:*}-$vdd-$storage"
            done
            contention_deck "$pch" "${corner%%:*}" "${corner##*:}" "$vdd" | add "contention-${corner%%:*}-$vdd"
            cost_deck "$pch" "${corner%%:*}" "${corner##*:}" "$vdd" | add "cost-${corner%%:*}-$vdd"
        done
    done
    # Checks of the solver: the slow corners again at a tenth of the largest
    # step, and by hand at 0.7 V
    for corner in ss:-40 sf:-40; do
        for vdd in $supplies; do
            step=$(awk -v s="$(step_of "$vdd")" 'BEGIN { print s / 10 }')
            restore_deck "$pch" "${corner%%:*}" "${corner##*:}" "$vdd" q1 "$step" | add "step-${corner%%:*}-$vdd"
        done
        hand_deck "$pch" "${corner%%:*}" "${corner##*:}" 0.7 | add "hand-${corner%%:*}-0.7"
    done
    run_queue

    echo "MP $chosen_fingers x $chosen_width / $chosen_length um (W $total um), $leaves leaves, restore from 0 V to 0.9 VDD after PCHB falls"
    printf '%-7s %-6s %-6s %9s %9s %9s %11s %10s %9s %9s %9s %9s %9s\n' \
        corner temp vdd mix q1 q0 rbl_read read_ua pch_ff column_ff leak_na read_ua leak_mv
    printf '%-7s %-6s %-6s %9s %9s %9s %11s %10s %9s %9s %9s %9s %9s\n' \
        "" C V ns ns ns V "at 0.9VDD" fF fF "VDD-0.15" "VDD-0.15" "10 ns"
    for corner in $corners; do
        for vdd in $supplies; do
            corner_name=${corner%%:*}
            mix=$(restore "restore-$corner_name-$vdd-mix" "$vdd" mix)
            ones=$(restore "restore-$corner_name-$vdd-q1" "$vdd" q1)
            zeros=$(restore "restore-$corner_name-$vdd-q0" "$vdd" q0)
            level=$(result "contention-$corner_name-$vdd" rbl_v)
            read_held=$(scaled "contention-$corner_name-$vdd" read_ua -1e6)
            own=$(scaled "cost-$corner_name-$vdd" pch_ff 1e15)
            load=$(scaled "cost-$corner_name-$vdd" column_ff 1e15)
            leak=$(scaled "cost-$corner_name-$vdd" leak_na 1e9)
            read_low=$(scaled "cost-$corner_name-$vdd" read_ua -1e6)
            lost=$(awk -v i="$leak" -v a="$own" -v b="$load" 'BEGIN { print i * 1e-9 * 10e-9 / ((a + b) * 1e-15) * 1e3 }')
            printf '%-7s %-6s %-6s %9.4g %9.4g %9.4g %11.4f %10.4g %9.3f %9.3f %9.3g %9.4g %9.3g\n' "$corner_name" "${corner##*:}" "$vdd" \
                "$mix" "$ones" "$zeros" "$level" "$read_held" "$own" "$load" "$leak" "$read_low" "$lost"
        done
    done
    for corner in ss:-40 sf:-40; do
        corner_name=${corner%%:*}
        for vdd in $supplies; do
            fine=$(restore "step-$corner_name-$vdd" "$vdd" q1)
            plain=$(restore "restore-$corner_name-$vdd-q1" "$vdd" q1)
            printf 'check %s %s C %s V, Q=1: %.4g ns at a tenth of the step, against %.4g ns\n' \
                "$corner_name" "${corner##*:}" "$vdd" "$fine" "$plain"
        done
        hand=$(awk '$1 == "result" && $2 == "current" { n++; v[n] = $3; i[n] = $4 }
            $1 == "result" && $2 == "capacitance" { m++; if ($3 != v[m]) exit 1; c[m] = $4 }
            END { if (n != 64 || m != 64) exit 1
                  for (k = 1; k <= n; k++) if (i[k] <= 0) exit 1
                  for (k = 1; k < n; k++) t += (c[k] / i[k] + c[k+1] / i[k+1]) / 2 * (v[k+1] - v[k])
                  print t * 1e9 }' "$work/hand-$corner_name-0.7/deck.log") ||
            { echo "pch_study: hand-$corner_name-0.7 lacks a point or does not charge RBL at every level" >&2; exit 1; }
        printf 'check %s %s C 0.7 V: %.4g ns by integration of C dV / I from 0 V to 0.9 VDD\n' "$corner_name" "${corner##*:}" "$hand"
    done
fi
echo "settings: $(kit_of tt 27 | sed -n 's/^\.option //p' | paste -sd ' '), largest step $(step_of 0.7)s at 0.7 V and $(step_of 1.8)s at 1.8 V, PCHB edge $edge"
echo "seconds = $(( $(date +%s) - start ))"
