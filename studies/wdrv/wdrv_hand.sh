#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# wdrv_hand.sh  Hand estimate of the WBL fall against the transient
# ----------------------------------------------------------------------------
set -euo pipefail

# Arguments
# CORNER TEMPERATURE, tt and 27 if not given
corner=${1:-tt}
temperature=${2:-27}
kit=$(tclsh lib/header.tcl "$corner" "$temperature")

# Extracted cells of signoff extract
leaf=build/extracted/gadsel_bit8t.spice
driver=build/extracted/gadsel_wdrv.spice
for netlist in "$leaf" "$driver"; do
    [ -s "$netlist" ] || { echo "wdrv_hand: $netlist is missing" >&2; exit 1; }
done
leaf=$(realpath "$leaf")
driver=$(realpath "$driver")

work=$(mktemp -d)
trap '[ -n "${KEEP:-}" ] || rm -rf "$work"' EXIT
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$work/.spiceinit"

# Kit and Gear's method, as in the write bench
header="$kit
.option method=gear"

# Column of 16 leaves on WBL, each storing 0
column() {
    local vdd=$1
    printf '%s\n.include %s\n.include %s\n' "$header" "$leaf" "$driver"
    printf 'vvdd vdd 0 %s\nvrbl rbl 0 %s\n' "$vdd" "$vdd"
    for index in $(seq 0 15); do
        printf 'x%d vdd 0 0 wbl rbl vdd 0 vdd 0 gadsel_bit8t\n' "$index"
        printf '.ic v(x%d.q)=0 v(x%d.qb)=%s\n' "$index" "$index" "$vdd"
    done
}

for vdd in 0.7 1.8; do
    half=$(echo "$vdd / 2" | bc -l)

    # Charge on the leaves over a slow ramp of WBL
    { echo "* WBL charge of 16 leaves"
      column "$vdd"
      echo "vwbl wbl 0 pwl(0 0 10n 0 110n $half 120n $half)"
      echo ".control"
      echo "tran 0.1n 120n"
      echo "let charge = -integ(vwbl#branch)"
      echo "meas tran q_end find charge at=115n"
      echo "meas tran q_start find charge at=5n"
      echo "echo \"result charge \$&q_end \$&q_start\""
      echo ".endc"
      echo ".end"; } > "$work/charge.sp"

    # Output nfet current with the NAND output high
    { echo "* output nfet current"
      printf '%s\n.include %s\n' "$header" "$driver"
      echo "vvdd vdd 0 $vdd"
      echo "vd d 0 0"
      echo "vwe we 0 $vdd"
      echo "vwbl wbl 0 $vdd"
      echo "vrbl rbl 0 $vdd"
      echo "xdrv d we wbl rbl vdd 0 gadsel_wdrv"
      echo ".control"
      echo "op"
      echo "let full = -vwbl#branch"
      echo "set full = \"\$&full\""
      echo "alter vwbl dc = $half"
      echo "op"
      echo "let mid = -vwbl#branch"
      echo "echo \"result current \$full \$&mid\""
      echo ".endc"
      echo ".end"; } > "$work/current.sp"

    # WBL fall with the output gate stepped, as the estimate assumes
    { echo "* WBL fall with the NAND output stepped"
      column "$vdd"
      echo "vwe we 0 $vdd"
      echo "vd d 0 $vdd"
      echo "vnand xdrv.nand 0 pwl(0 0 1n 0 1.01n $vdd)"
      echo "xdrv d we wbl rbl vdd 0 gadsel_wdrv"
      echo ".control"
      echo "tran 1p 2u 0 1n"
      echo "meas tran wbl_fall when v(wbl)=$half fall=1"
      echo "let step = 1.005e-9"
      echo "echo \"result step \$&step \$&wbl_fall\""
      echo ".endc"
      echo ".end"; } > "$work/step.sp"

    # D to WBL through the driver, as wdrv_study.sh reports it
    { echo "* WBL fall through the driver"
      column "$vdd"
      echo "vwe we 0 $vdd"
      echo "vd d 0 pwl(0 $vdd 1n $vdd 1.01n 0)"
      echo "xdrv d we wbl rbl vdd 0 gadsel_wdrv"
      echo ".control"
      echo "tran 1p 2u 0 1n"
      echo "meas tran d_fall when v(d)=$half fall=1"
      echo "meas tran wbl_fall when v(wbl)=$half fall=1"
      echo "echo \"result delay \$&d_fall \$&wbl_fall\""
      echo ".endc"
      echo ".end"; } > "$work/delay.sp"

    for name in charge current step delay; do
        (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) ||
            { echo "wdrv_hand: ngspice failed on $name.sp" >&2; tail -5 "$work/$name.log" >&2; exit 1; }
    done
    # C V / I against the transient
    # The charge of 16 leaves and the driver's wiring, over the mean output
    # nfet current at VDS = VDD and VDD/2
    cat "$work"/charge.log "$work"/current.log "$work"/step.log "$work"/delay.log | grep '^result' |
        awk -v vdd="$vdd" -v driver="$driver" -v corner="$corner" '
        $2 == "charge"  { charge = $3 - $4; seen++ }
        $2 == "current" { full = $3; mid = $4; seen++ }
        $2 == "step"    { step = $4 - $3; seen++ }
        $2 == "delay"   { delay = $4 - $3; seen++ }
        END {
            if (seen != 4 || charge <= 0 || full <= 0 || mid <= 0 || step <= 0 || delay <= 0) {
                print "wdrv_hand: a figure is missing or not positive" > "/dev/stderr"; exit 1
            }
            # the driver wiring on WBL, read from its extracted netlist
            while ((getline line < driver) > 0) {
                split(line, word, " ")
                if (toupper(word[1]) ~ /^CW/ && (toupper(word[2]) == "WBL" || toupper(word[3]) == "WBL")) own += word[4]
            }
            leaves = charge / (vdd / 2)
            total = leaves + own
            current = (full + mid) / 2
            hand = total * (vdd / 2) / current
            printf "%s %s V: leaves %.3f fF, driver wiring %.3f fF, nfet current %.4g uA at VDD and %.4g uA at VDD/2\n",
                corner, vdd, leaves * 1e15, own * 1e15, full * 1e6, mid * 1e6
            printf "%s %s V: WBL fall from a gate step by hand %.4g ns, transient %.4g ns, ratio %.2f\n",
                corner, vdd, hand * 1e9, step * 1e9, step / hand
            printf "%s %s V: D fall to WBL fall %.4g ns\n", corner, vdd, delay * 1e9
        }'
done
