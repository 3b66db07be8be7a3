#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# study_access.sh  Access checks of a candidate at every corner
# ----------------------------------------------------------------------------
set -uo pipefail

# Arguments
# CASES, such as "ss_0.7 sf_0.7", keeps only those
usage="usage: studies/cell_study/study_access.sh NAME [PARALLEL] [CASES]"
name=${1:?$usage}
parallel=${2:-2}
cases=${3:-}
out=build/study/$name
netlist=$out/netlist/gadsel_bit8t.spice
[ -s "$netlist" ] || { echo "study_access: no schematic netlist in $out; run studies/cell_study/cell_study.sh first" >&2; exit 1; }
mkdir -p "$out/access"

# Corner, temperature, VDDH
# Each check runs four ngspice processes, PARALLEL checks at a time
corners="tt 27 1.8
ss -40 1.62
ff 85 1.98
sf -40 1.62
fs 85 1.98"

while read -r corner temperature vddh; do
    for vdd in 0.7 1.8; do
        [ -z "$cases" ] || [[ " $cases " == *" ${corner}_$vdd "* ]] && echo "$corner $temperature $vdd $vddh"
    done
done <<< "$corners" |
    xargs -P "$parallel" -L 1 sh -c 'studies/cell_study/access_check.sh "$0" "$2" "$3" "$4" "$5" > "$1/access/$2_$4.txt" 2>&1 ||
        echo "access_check failed at $2 $4 V" >&2' "$netlist" "$out"

status=0
{
    printf '%-6s %-5s %-14s %-14s %-10s %-10s\n' corner vdd write0_pulse write1_pulse read_swing read_qb_peak
    while read -r corner temperature vddh; do
        for vdd in 0.7 1.8; do
            [ -z "$cases" ] || [[ " $cases " == *" ${corner}_$vdd "* ]] || continue
            file=$out/access/${corner}_$vdd.txt
            figure() { sed -n "s/^$1 = //p" "$file"; }
            [ -n "$(figure read_swing_mv)" ] || { echo "study_access: no figures in $file" >&2; status=1; }
            printf '%-6s %-5s %-14s %-14s %-10s %-10s\n' "$corner" "$vdd" "$(figure write0_pulse)" \
                "$(figure write1_pulse)" "$(figure read_swing_mv)" "$(figure read_qb_peak_mv)"
        done
    done <<< "$corners"
} | tee "$out/access.txt"
exit $status
