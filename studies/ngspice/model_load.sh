#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model_load.sh  Time of one ngspice run on the leaf's schematic
# ----------------------------------------------------------------------------
set -euo pipefail

# Arguments
# CORNER, tt if not given; RUNS and CORE in the environment, 3 and 0 if unset
corner=${1:-tt}
runs=${RUNS:-3}
core=${CORE:-0}
netlist=build/netlist/gadsel_bit8t.spice
[ -s "$netlist" ] || { echo "model_load: $netlist is missing, run make views first" >&2; exit 1; }
kit=$(tclsh lib/header.tcl "$corner" 27)

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cat > "$work/.spiceinit" <<INIT
set num_threads=1
INIT
cat > "$work/deck.sp" <<DECK
model load of gadsel_bit8t
$kit
.include $PWD/$netlist
x1 wl wwl rwl wbl rbl vdd 0 vdd 0 gadsel_bit8t
vdd vdd 0 0.7
vwl wl 0 0.7
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 0
vrbl rbl 0 0.7
.control
op
print v(x1.q) v(x1.qb)
.endc
.end
DECK

# One operating point a run, on one core
for run in $(seq 1 "$runs"); do
    start=$(date +%s.%N)
    (cd "$work" && taskset -c "$core" ngspice -b deck.sp > run$run.log 2>&1) || { cat "$work/run$run.log"; exit 1; }
    end=$(date +%s.%N)
    grep -q "v(x1.q)" "$work/run$run.log" || { echo "model_load: run $run printed no operating point" >&2; cat "$work/run$run.log"; exit 1; }
    awk -v run="$run" -v corner="$corner" -v start="$start" -v end="$end" \
        'BEGIN { printf "run %d corner %s seconds %.2f\n", run, corner, end - start }'
done
