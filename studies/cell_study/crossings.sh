#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh  Hold rows at the corner crossings the table leaves out
# ----------------------------------------------------------------------------
# Runs the hold bench on the leaf that make extracts, without mismatch, at
# fs and ff at -40 C and at sf and ss at 85 C, with the row's supply of
# 0.7 V. Prints the bench lines and exits non-zero when a run gives none.
set -uo pipefail

out=${1:-build/crossings}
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
