#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# mismatch_redraw.sh  Does reset draw new mismatch in ngspice
# ----------------------------------------------------------------------------
set -euo pipefail

kit=$(tclsh lib/header.tcl tt_mm 27)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'set num_threads=1\nset rndseed=12345\n' > "$work/.spiceinit"
# One nfet, solved after each way of stepping its supply
cat > "$work/deck.sp" <<DECK
* mismatch across supply steps
$kit
.param vdd=0.7
vd d 0 {vdd}
vg g 0 {vdd}
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
set numdgt=12
op
echo "result loaded \$&@m.xn.msky130_fd_pr__nfet_01v8[id]"
alterparam vdd=0.7
reset
op
echo "result alterparam_reset_1 \$&@m.xn.msky130_fd_pr__nfet_01v8[id]"
alterparam vdd=0.7
reset
op
echo "result alterparam_reset_2 \$&@m.xn.msky130_fd_pr__nfet_01v8[id]"
alter vd dc=0.7
alter vg dc=0.7
op
echo "result alter_source \$&@m.xn.msky130_fd_pr__nfet_01v8[id]"
setseed 12345
reset
op
echo "result setseed_reset_1 \$&@m.xn.msky130_fd_pr__nfet_01v8[id]"
setseed 12345
reset
op
echo "result setseed_reset_2 \$&@m.xn.msky130_fd_pr__nfet_01v8[id]"
.endc
.end
DECK
# Drain current of every solve
(cd "$work" && ngspice -b deck.sp > run.log 2>&1) || { cat "$work/run.log"; exit 1; }
grep -i "error" "$work/run.log" && exit 1
results=$(sed -n 's/^result //p' "$work/run.log")
[ "$(echo "$results" | wc -l)" -eq 6 ] || { echo "mismatch_redraw: expected six results" >&2; cat "$work/run.log"; exit 1; }
echo "$results" | awk '{ printf "%s = %s\n", $1, $2 }'
