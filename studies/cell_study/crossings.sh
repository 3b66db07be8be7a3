#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh  Hold rows at the corner crossings the table leaves out
# ----------------------------------------------------------------------------
set -uo pipefail

# Arguments
# OUT, the folder of the runs
out=${1:-build/crossings}

# Corners and temperatures the table leaves out
# Without mismatch, at the row's supply of 0.7 V
status=0
for pair in "fs,ff -40" "sf,ss 85"; do
    read -r corners temperature <<< "$pair"
    signoff sim signoff/gadsel.toml hold --corner "$corners" --samples 0 --at temp="$temperature" --at vdd=0.7 \
        -j 2 --out "$out/$temperature" > "$out.$temperature.log" 2>&1
    lines=$(grep -c '^hold .*snm_mv=' "$out.$temperature.log")
    grep '^hold ' "$out.$temperature.log"
    [ "$lines" -eq 2 ] || { echo "crossings: $lines of 2 runs at $temperature C gave figures" >&2; status=1; }
done
exit $status
