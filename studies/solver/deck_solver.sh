#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# deck_solver.sh  Figures of the deck benches with a tighter solver
# ----------------------------------------------------------------------------
set -uo pipefail

# Arguments
# OUT, the folder of the runs
out=${1:-build/deck_solver}
tighten=10
rm -rf "$out" "$out-1v8"
# signoff sim ends non-zero when a row misses, so each run is judged below
signoff sim signoff/gadsel.toml read wl_low truth --samples 0 --at vdd=0.7 -j 2 --out "$out" > "$out.log" 2>&1
signoff sim signoff/gadsel.toml read wl_low truth we_hold --samples 0 --at vdd=1.8 -j 2 --out "$out-1v8" >> "$out.log" 2>&1

settings=$(tclsh <<< 'source lib/bench.tcl; puts [gadsel::bench::options 1]')
tighter=$(tclsh <<< "source lib/bench.tcl; puts [gadsel::bench::options $tighten]")

# One tighter run a folder
# abstol, gmin and the largest step ten times smaller. itl1 goes from 100
# to 1000, since with gmin at 1e-17 S the read at ss, -40 C and 0.7 V did
# not converge and the fallback lost the stored bits (doc/read.rst).
tighten_run() {
    local folder=$1 tight=$2
    rm -rf "$tight"
    cp -r "$folder" "$tight"
    rm -f "$tight"/*.txt
    grep -qxF "$settings" "$tight/run.sp" && grep -q '^\.csparam t_max' "$tight/run.sp" ||
        { echo "deck_solver: $tight/run.sp holds no solver line or step bound" >&2; return 1; }
    sed -i "s|^$settings\$|$tighter\n.option itl1=1000|; s|^\(\.csparam t_max *= *{.*\)}\$|\1 / $tighten}|" "$tight/run.sp"
    (cd "$tight" && ngspice -b run.sp > run.log 2>&1) || return 1
    # VDDH of the corner, which the truth judge needs, from the deck
    local vddh
    vddh=$(sed -n 's/^\.param vddh=\(.*\)$/\1/p' "$tight/run.sp" | head -n 1)
    SIGNOFF_DIR=$(realpath "$tight") SIGNOFF_VDD=$3 SIGNOFF_VDDH=$vddh tclsh "benches/$4.tcl" -tighten "$tighten" > "$tight/post.log" 2>&1
}

status=0
printf '%-7s %-5s %-5s %-14s %-12s %-12s\n' bench corner vdd figure settings tighter
for folder in "$out"/spec/{read,wl_low,truth}/*_vdd_0.7 "$out-1v8"/spec/{read,wl_low,truth,we_hold}/*_vdd_1.8; do
    grep -q ' = ' "$folder/post.log" 2>/dev/null ||
        { echo "deck_solver: no figures in $folder" >&2; status=1; continue; }
    bench=$(basename "$(dirname "$folder")")
    corner=$(basename "$folder" | cut -d_ -f1)
    vdd=$(basename "$folder" | cut -d_ -f3)
    tight="$folder.tight"
    tighten_run "$folder" "$tight" "$vdd" "$bench" &
    wait $!
    tight_status=$?
    for figure in $(sed -n 's/^\([a-z0-9_]*\) = .*/\1/p' "$folder/post.log"); do
        base=$(sed -n "s/^$figure = //p" "$folder/post.log")
        other=$(sed -n "s/^$figure = //p" "$tight/post.log" 2>/dev/null)
        [ "$tight_status" -eq 0 ] || other="failed"
        printf '%-7s %-5s %-5s %-14s %-12s %-12s\n' "$bench" "$corner" "$vdd" "$figure" "$base" "${other:-none}"
    done
    if [ "$tight_status" -ne 0 ]; then
        status=1
        echo "  tighter run failed: $(tail -1 "$tight/post.log" 2>/dev/null)"
    fi
done
exit $status
