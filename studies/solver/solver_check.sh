#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# solver_check.sh  Bench figures with the solver ten times tighter
# ----------------------------------------------------------------------------
set -uo pipefail

# Arguments
# OUT, the folder of the runs; TIGHTEN in the environment, 10 if unset
out=${1:-build/solver_check}
tighten=${TIGHTEN:-10}
rm -rf "$out" "$out-1v8"
# signoff sim ends non-zero when a row misses, so each run is judged below
signoff sim signoff/gadsel.toml hold leak write --samples 0 --at vdd=0.7 -j 1 --out "$out" > "$out.log" 2>&1
signoff sim signoff/gadsel.toml write --samples 0 --at vdd=1.8 -j 1 --out "$out-1v8" >> "$out.log" 2>&1

# Each run again, tighter
# On the same header and netlist, in a folder of its own
status=0
printf '%-6s %-5s %-5s %-12s %-12s %-12s\n' bench corner vdd figure settings tighter
for folder in "$out"/spec/{hold,leak,write}/*_vdd_0.7 "$out-1v8"/spec/write/*_vdd_1.8; do
    grep -q ' = ' "$folder/command.log" 2>/dev/null ||
        { echo "solver_check: no figures in $folder" >&2; status=1; continue; }
    bench=$(basename "$(dirname "$folder")")
    corner=$(basename "$folder" | cut -d_ -f1)
    vdd=$(basename "$folder" | cut -d_ -f3)
    vddh=$(sed -n 's/^\.param vddh=//p' "$folder/header.spice")
    tight="$folder.tight"
    mkdir -p "$tight"
    SIGNOFF_HEADER=$(realpath "$folder/header.spice") SIGNOFF_NETLIST=$(realpath "$folder/cells.spice") \
        SIGNOFF_DIR=$(realpath "$tight") SIGNOFF_VDD=$vdd SIGNOFF_VDDH=$vddh \
        tclsh "benches/$bench.tcl" -tighten "$tighten" > "$tight/command.log" 2>&1
    tight_status=$?
    for figure in $(sed -n 's/^\([a-z0-9_]*\) = .*/\1/p' "$folder/command.log"); do
        base=$(sed -n "s/^$figure = //p" "$folder/command.log")
        other=$(sed -n "s/^$figure = //p" "$tight/command.log")
        [ "$tight_status" -eq 0 ] || other="failed"
        printf '%-6s %-5s %-5s %-12s %-12s %-12s\n' "$bench" "$corner" "$vdd" "$figure" "$base" "${other:-none}"
    done
    if [ "$tight_status" -ne 0 ]; then
        echo "  tighter run: $(tail -1 "$tight/command.log")"
    fi
done
exit $status
