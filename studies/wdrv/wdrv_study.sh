#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# wdrv_study.sh  Writes through gadsel_wdrv into a column of 16 leaves
# ----------------------------------------------------------------------------
set -euo pipefail

# Arguments
# SIZES, a copy of lib/sizes.tcl, builds the leaf and driver into
# build/study/wdrv-NAME; without it the views of build/ are made and used.
# KEEP=1 in the environment keeps the decks and logs.
sizes=${1:-}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
leaves=16
jobs=2

# WBL counts as back at its rail within this band, in V
band=0.01

# Corner, temperature in C, VDDH in V
corners="tt 27 1.8
ss -40 1.62
ff 85 1.98
sf -40 1.62
fs 85 1.98"
supplies="0.7 1.8"

# Solver settings
# The kit header's abstol and gmin, Gear's method as in the write bench, at
# most a hundredth of the settling time a step, one thread a run
method="method=gear"
spiceinit='set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1'

# ----------------------------------------------------------------------------
# Views and extraction
# ----------------------------------------------------------------------------
if [ -n "$sizes" ]; then
    [ -s "$sizes" ] || { echo "wdrv_study: no sizes file $sizes" >&2; exit 1; }
    views=build/study/wdrv-$(basename "$sizes" .tcl)
    mkdir -p "$views/log"
    cp "$sizes" "$views/sizes.tcl"
    magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
    for cell in gadsel_bit8t gadsel_wdrv; do
        GADSEL_CELL=$cell GADSEL_OUT=$views GADSEL_SIZES=$views/sizes.tcl $magic layout/build.tcl \
            > "$views/log/$cell.magic" 2>&1 && tclsh layout/saved.tcl "$views" $cell ||
            { echo "wdrv_study: build of $cell failed" >&2; tail -3 "$views/log/$cell.magic" >&2; exit 1; }
        GADSEL_SIZES=$views/sizes.tcl xschem -n -s -q -x -r --rcfile xschem/xschemrc \
            --tcl 'set lvs_netlist 1; set undo_type memory' -o "$views/netlist" -N $cell.spice xschem/$cell.sch \
            > "$views/log/$cell.xschem" 2>&1 && [ -s "$views/netlist/$cell.spice" ] ||
            { echo "wdrv_study: netlist of $cell failed" >&2; exit 1; }
    done
    extracted=$views/extracted
    signoff extract signoff/gadsel.toml gadsel_bit8t gadsel_wdrv -D views="$views" \
        --to "$extracted" --out "$views/extract" > "$views/log/extract.txt" 2>&1 ||
        { echo "wdrv_study: signoff extract failed" >&2; tail -5 "$views/log/extract.txt" >&2; exit 1; }
else
    # signoff empties its log folder, so this one keeps clear of signoff run's
    views=build
    extracted=build/extracted
    mkdir -p build/log
    make build/mag/gadsel_bit8t.mag build/mag/gadsel_wdrv.mag \
        build/netlist/gadsel_bit8t.spice build/netlist/gadsel_wdrv.spice > build/log/wdrv_study.make 2>&1 ||
        { echo "wdrv_study: make of the views failed" >&2; tail -5 build/log/wdrv_study.make >&2; exit 1; }
    signoff extract signoff/gadsel.toml gadsel_bit8t gadsel_wdrv --out build/signoff/wdrv_extract \
        > /dev/null 2>&1 || { echo "wdrv_study: signoff extract failed" >&2; exit 1; }
fi
leaf=$(realpath "$extracted/gadsel_bit8t.spice")
driver=$(realpath "$extracted/gadsel_wdrv.spice")
for netlist in "$leaf" "$driver"; do
    [ -s "$netlist" ] || { echo "wdrv_study: $netlist is missing" >&2; exit 1; }
done

work=$(mktemp -d)
trap '[ -n "${KEEP:-}" ] || rm -rf "$work"' EXIT
printf '%s\n' "$spiceinit" > "$work/.spiceinit"

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The timing of each supply is the write bench's (benches/write.tcl). One
# transient holds a D pulse with WE high and every leaf in hold, for the
# delays, then a write of the opposite bit through the driver with the
# preset pulse, then the write under test with the datasheet pulse. Leaf 0
# is written; the other 15 hold WL at VDD and WWL at 0 and store the
# opposite of the written bit, so that their access devices leak against
# WBL.
deck() {
    local corner=$1 temperature=$2 vddh=$3 vdd=$4 bit=$5
    local timing kit
    timing=$(echo "source benches/write.tcl; puts [write::timing $vdd]" | tclsh)
    [[ $timing == pulse* ]] || { echo "wdrv_study: no write timing for $vdd V in benches/write.tcl" >&2; return 1; }
    kit=$(tclsh lib/header.tcl "$corner" "$temperature") || return 1
    KIT=$kit awk -v corner="$corner" -v vddh="$vddh" -v vdd="$vdd" -v bit="$bit" \
        -v timing="$timing" -v leaf="$leaf" -v driver="$driver" -v leaves="$leaves" \
        -v method="$method" -v band="$band" 'BEGIN {
        n = split(timing, words, " ")
        for (i = 1; i < n; i += 2) t[words[i]] = words[i + 1]
        pulse = t["pulse"]; settle = t["settle"]; edge = t["edge"]; gap = t["gap"]; preset = t["preset"]
        other = 1 - bit

        # D pulse with WE high
        we_on  = gap
        d_rise = we_on + edge + gap
        d_fall = d_rise + edge + settle
        we_off = d_fall + edge + settle
        start  = we_off + edge + gap

        wl  = sprintf("0 %s", vdd);  wwl = "0 0";  d = "0 0";  we = "0 0"
        we = we sprintf(" %.12g 0 %.12g %s %.12g %s %.12g 0", we_on, we_on + edge, vdd, we_off, vdd, we_off + edge)
        d  = d  sprintf(" %.12g 0 %.12g %s %.12g %s %.12g 0", d_rise, d_rise + edge, vdd, d_fall, vdd, d_fall + edge)

        # preset, then the write under test
        for (phase = 1; phase <= 2; phase++) {
            width = phase == 1 ? preset : pulse
            level = (phase == 1 ? other : bit) * vdd
            wl_fall  = start
            drive    = wl_fall + edge + gap
            wwl_rise = drive + edge + gap
            wwl_fall = wwl_rise + edge + width
            wl_rise  = wwl_fall + edge + gap
            release  = wl_rise + edge + gap
            wl  = wl  sprintf(" %.12g %s %.12g 0 %.12g 0 %.12g %s", wl_fall, vdd, wl_fall + edge, wl_rise, wl_rise + edge, vdd)
            wwl = wwl sprintf(" %.12g 0 %.12g %s %.12g %s %.12g 0", wwl_rise, wwl_rise + edge, vddh, wwl_fall, vddh, wwl_fall + edge)
            we  = we  sprintf(" %.12g 0 %.12g %s %.12g %s %.12g 0", drive, drive + edge, vdd, release, vdd, release + edge)
            if (level > 0)
                d = d sprintf(" %.12g 0 %.12g %s %.12g %s %.12g 0", drive, drive + edge, vdd, release, vdd, release + edge)
            start = wl_rise + edge + settle
            if (phase == 1) confirm = start
        }
        judge = start
        hold  = judge + settle
        stop  = hold + edge
        step  = settle / 100

        printf "* gadsel_wdrv writing %d into leaf 0 of %d, %s, %s V\n", bit, leaves, corner, vdd
        printf "%s\n.option %s\n", ENVIRON["KIT"], method
        printf ".include %s\n.include %s\n", leaf, driver
        printf "vvdd vdd 0 %s\nvrbl rbl 0 %s\n", vdd, vdd
        printf "vwl wl 0 pwl(%s %.12g %s)\n", wl, stop + step, vdd
        printf "vwwl wwl 0 pwl(%s %.12g 0)\n", wwl, stop + step
        printf "vd d 0 pwl(%s %.12g 0)\n", d, stop + step
        printf "vwe we 0 pwl(%s %.12g 0)\n", we, stop + step
        printf "xdrv d we wbl rbl vdd 0 gadsel_wdrv\n"
        printf "x0 wl wwl 0 wbl rbl vdd 0 vdd 0 gadsel_bit8t\n"
        for (i = 1; i < leaves; i++) printf "x%d vdd 0 0 wbl rbl vdd 0 vdd 0 gadsel_bit8t\n", i
        printf ".ic v(x0.q)=%s v(x0.qb)=%s\n", bit * vdd, other * vdd
        for (i = 1; i < leaves; i++) printf ".ic v(x%d.q)=%s v(x%d.qb)=%s\n", i, other * vdd, i, bit * vdd
        print ".control"
        printf "tran %.4g %.12g 0 %.4g\n", edge, stop + step, step
        printf "meas tran delay_rise trig v(d) val=%s rise=1 targ v(wbl) val=%s rise=1\n", vdd / 2, vdd / 2
        printf "meas tran delay_fall trig v(d) val=%s fall=1 targ v(wbl) val=%s fall=1\n", vdd / 2, vdd / 2
        printf "meas tran slew_rise trig v(wbl) val=%s rise=1 targ v(wbl) val=%s rise=1\n", 0.1 * vdd, 0.9 * vdd
        printf "meas tran slew_fall trig v(wbl) val=%s fall=1 targ v(wbl) val=%s fall=1\n", 0.9 * vdd, 0.1 * vdd
        printf "meas tran settle_rise trig v(d) val=%s rise=1 targ v(wbl) val=%s rise=1\n", vdd / 2, 0.9 * vdd
        printf "meas tran settle_fall trig v(d) val=%s fall=1 targ v(wbl) val=%s fall=1\n", vdd / 2, 0.1 * vdd

        # WBL in the pulse: at the WWL rise, at its worst, and the time from
        # the WWL rise after which it stays within the band of its rail
        away = bit ? "min" : "max"
        printf "meas tran wbl_start find v(wbl) at=%.12g\n", wwl_rise
        printf "meas tran wbl_peak %s v(wbl) from=%.12g to=%.12g\n", away, wwl_rise, wwl_fall
        printf "let recover = 0\n"
        printf "if abs(wbl_peak - %s) > %s\n", bit * vdd, band
        printf "  meas tran back when v(wbl)=%s cross=last from=%.12g to=%.12g\n", bit ? vdd - band : band, wwl_rise, wwl_fall
        printf "  let recover = back - %.12g\n", wwl_rise
        print "end"
        printf "meas tran wbl_held %s v(wbl) from=%.12g to=%.12g\n", away, wwl_rise + 0.1 * pulse, wwl_fall
        split("confirm judge hold", names, " ")
        at["confirm"] = confirm; at["judge"] = judge; at["hold"] = hold
        for (k = 1; k <= 3; k++) {
            printf "meas tran q_%s find v(x0.q) at=%.12g\n", names[k], at[names[k]]
            printf "meas tran qb_%s find v(x0.qb) at=%.12g\n", names[k], at[names[k]]
        }
        printf "echo \"result %s %s %s", corner, vdd, bit
        n = split("delay_rise delay_fall slew_rise slew_fall settle_rise settle_fall recover wbl_peak wbl_held wbl_start q_confirm qb_confirm q_judge qb_judge q_hold qb_hold", figures, " ")
        for (k = 1; k <= n; k++) printf " %s=$&%s", figures[k], figures[k]
        print "\""
        print ".endc"
        print ".end"
    }'
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# A failed gmin or source stepping is followed by the next fallback, and a
# fallback that ends the operating point prints an error of its own.
run() {
    local name=$1
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) &&
        ! grep -i 'error\|failed' "$work/$name.log" | grep -qvi 'gmin stepping failed\|source stepping failed' ||
        { echo "wdrv_study: ngspice failed on $name.sp" >&2; tail -20 "$work/$name.log" >&2; return 1; }
}

names=()
while read -r corner temperature vddh; do
    for vdd in $supplies; do
        for bit in 0 1; do
            name=${corner}_${vdd}_$bit
            deck "$corner" "$temperature" "$vddh" "$vdd" "$bit" > "$work/$name.sp"
            names+=("$name")
        done
    done
done <<< "$corners"

started=$(date +%s)
status=0
for ((index = 0; index < ${#names[@]}; index += jobs)); do
    pids=()
    for name in "${names[@]:index:jobs}"; do
        run "$name" & pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
done
[ "$status" -eq 0 ] || exit 1
seconds=$(( $(date +%s) - started ))

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# A write succeeds as in the write bench: leaf 0 holds the opposite bit
# before it, and after it Q and QB lie a tenth of the supply past VDD/2 on
# the written side at both judging times, no less far apart at the second.
echo "views: $views, extracted netlists in $extracted"
wiring() {
    awk 'toupper($1) ~ /^CW/ && (toupper($2) == "WBL" || toupper($3) == "WBL") { sum += $4 }
        END { printf "%.3f", sum * 1e15 }' "$1"
}
echo "load: WBL of $leaves extracted leaves, $(wiring "$leaf") fF of WBL wiring each, and the driver's own" \
    "$(wiring "$driver") fF; no capacitance added"
echo "solver: $(sed -n 's/^\.option //p' "$work/${names[0]}.sp" | paste -sd ' '), maximum step a hundredth of the settling time, num_threads 1"
grep -h '^result' "$work"/*.log | awk -v seconds="$seconds" '
    function figure(name,   value) {
        value = field[name]
        if (value == "" || value !~ /^[-+0-9.eE]+$/) { missing = missing " " key ":" name; return "nan" }
        return value + 0
    }
    function side(b, q, qb, vdd) {
        return b ? (q >= 0.6 * vdd && qb <= 0.4 * vdd) : (q <= 0.4 * vdd && qb >= 0.6 * vdd)
    }
    {
        delete field
        for (i = 5; i <= NF; i++) { split($i, pair, "="); field[pair[1]] = pair[2] }
        corner = $2; vdd = $3; bit = $4; key = corner "_" vdd "_" bit
        confirmed = side(1 - bit, figure("q_confirm"), figure("qb_confirm"), vdd)
        written = side(bit, figure("q_judge"), figure("qb_judge"), vdd) && side(bit, figure("q_hold"), figure("qb_hold"), vdd) &&
            abs(figure("q_hold") - figure("qb_hold")) >= abs(figure("q_judge") - figure("qb_judge")) - 0.01 * vdd
        rail = bit * vdd
        verdict[key] = !confirmed ? "preset failed" : written ? "written" : "NOT written"
        peak[key] = abs(figure("wbl_peak") - rail) * 1e3
        held[key] = abs(figure("wbl_held") - rail) * 1e3
        begin[key] = abs(figure("wbl_start") - rail) * 1e3
        back[key] = figure("recover") * 1e9
        if (bit == 1) {
            rise[corner, vdd] = figure("delay_rise") * 1e9; fall[corner, vdd] = figure("delay_fall") * 1e9
            srise[corner, vdd] = figure("slew_rise") * 1e9; sfall[corner, vdd] = figure("slew_fall") * 1e9
            trise[corner, vdd] = figure("settle_rise") * 1e9; tfall[corner, vdd] = figure("settle_fall") * 1e9
        }
        count++
    }
    function abs(x) { return x < 0 ? -x : x }
    END {
        if (count != 20 || missing != "") { print "wdrv_study: missing figures:" missing > "/dev/stderr"; exit 1 }
        split("tt ss ff sf fs", order, " ")
        split("0.7 1.8", levels, " ")
        print "Writes: WBL off its rail at the WWL rise and at its worst in the pulse, time from the WWL rise until it stays"
        print "within the band, and its worst over the last nine tenths of the pulse"
        printf "%-6s %-4s %-11s %-11s %7s %7s %7s %7s %9s %9s %7s %7s\n", "corner", "vdd", "write 0", "write 1",
            "start0", "start1", "peak0", "peak1", "back0", "back1", "held0", "held1"
        printf "%-6s %-4s %-11s %-11s %7s %7s %7s %7s %9s %9s %7s %7s\n", "", "V", "", "", "mV", "mV", "mV", "mV", "ns", "ns", "mV", "mV"
        for (c = 1; c <= 5; c++) for (v = 1; v <= 2; v++) {
            corner = order[c]; vdd = levels[v]; k0 = corner "_" vdd "_0"; k1 = corner "_" vdd "_1"
            printf "%-6s %-4s %-11s %-11s %7.1f %7.1f %7.1f %7.1f %9.4g %9.4g %7.3f %7.3f\n", corner, vdd,
                verdict[k0], verdict[k1], begin[k0], begin[k1], peak[k0], peak[k1], back[k0], back[k1], held[k0], held[k1]
            if (verdict[k0] != "written" || verdict[k1] != "written") failed = 1
        }
        print ""
        print "D to WBL with WE high and every leaf in hold: delay at 50%, 10-90% transition, D at 50% to WBL at 90%"
        printf "%-6s %-4s %8s %8s %8s %8s %8s %8s\n", "corner", "vdd", "d_rise", "d_fall", "slew_r", "slew_f", "t90_r", "t90_f"
        printf "%-6s %-4s %8s %8s %8s %8s %8s %8s\n", "", "V", "ns", "ns", "ns", "ns", "ns", "ns"
        for (c = 1; c <= 5; c++) for (v = 1; v <= 2; v++) {
            corner = order[c]; vdd = levels[v]
            printf "%-6s %-4s %8.4g %8.4g %8.4g %8.4g %8.4g %8.4g\n", corner, vdd,
                rise[corner, vdd], fall[corner, vdd], srise[corner, vdd], sfall[corner, vdd], trise[corner, vdd], tfall[corner, vdd]
        }
        printf "seconds = %d\n", seconds
        exit failed
    }'
