#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# cell_study.sh  Hold, leak and WL-low figures of one candidate leaf
# ----------------------------------------------------------------------------
set -uo pipefail

# Arguments
usage="usage: studies/cell_study/cell_study.sh NAME SIZES [schematic|layout] [JOBS]"
name=${1:?$usage}
sizes=${2:?$usage}
view=${3:-layout}
jobs=${4:-4}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -s "$sizes" ] || { echo "cell_study: no sizes file $sizes" >&2; exit 1; }
case $view in schematic|layout) ;; *) echo "cell_study: view must be schematic or layout" >&2; exit 1 ;; esac

out=build/study/$name
mkdir -p "$out/netlist" "$out/log"
[ "$(realpath "$sizes")" = "$(realpath -m "$out/sizes.tcl")" ] || cp "$sizes" "$out/sizes.tcl"

# Views at the candidate sizes
magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
for cell in gadsel_bit8t gadsel_tap gadsel_pair; do
    GADSEL_CELL=$cell GADSEL_OUT=$out GADSEL_SIZES=$out/sizes.tcl $magic layout/build.tcl \
        > "$out/log/$cell.magic" 2>&1 && tclsh layout/saved.tcl "$out" $cell ||
        { echo "cell_study: build of $cell failed" >&2; tail -3 "$out/log/$cell.magic" >&2; exit 1; }
    GADSEL_SIZES=$out/sizes.tcl xschem -n -s -q -x -r --rcfile xschem/xschemrc \
        --tcl 'set lvs_netlist 1; set undo_type memory' -o "$out/netlist" -N $cell.spice xschem/$cell.sch \
        > "$out/log/$cell.xschem" 2>&1 && [ -s "$out/netlist/$cell.spice" ] ||
        { echo "cell_study: netlist of $cell failed" >&2; exit 1; }
done

# DRC and LVS of the candidate's leaf
signoff run signoff/gadsel.toml --only drc,lvs -D views="$out" -j "$jobs" --out "$out/drawn" > "$out/drawn.txt" 2>&1

# Hold and leak rows
# The leak row has no samples, and --samples would give it some at the
# corner's own supply, so it runs on its own. signoff sim ends non-zero when
# a row misses, so only a run without figures stops the study.
flag=
[ "$view" = schematic ] && flag=--schematic
signoff sim signoff/gadsel.toml hold -D views="$out" $flag --samples 40 -j "$jobs" \
    --out "$out/sim-$view" > "$out/rows-$view.txt" 2>&1
signoff sim signoff/gadsel.toml leak -D views="$out" $flag --samples 0 -j "$jobs" \
    --out "$out/leak-$view" >> "$out/rows-$view.txt" 2>&1
values=$out/values-$view.csv
for run in sim leak; do
    [ -s "$out/$run-$view/spec/values.csv" ] ||
        { echo "cell_study: signoff sim left no figures in $out/$run-$view" >&2; tail -5 "$out/rows-$view.txt" >&2; exit 1; }
done
{ cat "$out/sim-$view/spec/values.csv"; tail -n +2 "$out/leak-$view/spec/values.csv"; } > "$values"

# WL-low time of a stored 0
netlist=$out/netlist/gadsel_bit8t.spice
[ "$view" = layout ] && netlist=$out/sim-$view/netlists/gadsel_bit8t.spice
studies/wl_low/wl_low.sh "$netlist" fs 85 0.7 > "$out/wl_low-$view.txt" 2>&1 ||
    { echo "cell_study: wl_low failed" >&2; cat "$out/wl_low-$view.txt" >&2; exit 1; }

# Summary
tclsh studies/cell_study/study_summary.tcl "$out" "$view"
