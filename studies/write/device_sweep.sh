#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# device_sweep.sh  Write margins of the leaf with one device resized
# ----------------------------------------------------------------------------
set -uo pipefail

# Arguments
# DEVICE is M1 to M8, PULSE in seconds in place of the datasheet pulse
usage="usage: studies/write/device_sweep.sh DEVICE W L [JOBS] [PULSE]"
device=${1:?$usage}
width=${2:?$usage}
length=${3:?$usage}
jobs=${4:-2}
pulse=${5:-}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
case $device in M[1-8]) ;; *) echo "device_sweep: no device $device in the leaf" >&2; exit 1 ;; esac

out=build/study/${device}_${width}_${length}
mkdir -p "$out/log" "$out/netlist"
sed -E "s/^( *$device )\{[^}]*\}/\1{w $width l $length fingers 1}/" lib/sizes.tcl > "$out/sizes.tcl"
grep -q "$device {w $width l $length fingers 1}" "$out/sizes.tcl" || { echo "device_sweep: $device not found in lib/sizes.tcl" >&2; exit 1; }

# Leaf at the new size
magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
GADSEL_CELL=gadsel_bit8t GADSEL_OUT=$out GADSEL_SIZES=$out/sizes.tcl $magic layout/build.tcl \
    > "$out/log/gadsel_bit8t.magic" 2>&1 && tclsh layout/saved.tcl "$out" gadsel_bit8t ||
    { echo "device_sweep: build of the leaf failed" >&2; tail -3 "$out/log/gadsel_bit8t.magic" >&2; exit 1; }
GADSEL_SIZES=$out/sizes.tcl xschem -n -s -q -x -r --rcfile xschem/xschemrc \
    --tcl 'set lvs_netlist 1; set undo_type memory' -o "$out/netlist" -N gadsel_bit8t.spice xschem/gadsel_bit8t.sch \
    > "$out/log/gadsel_bit8t.xschem" 2>&1 && [ -s "$out/netlist/gadsel_bit8t.spice" ] ||
    { echo "device_sweep: netlist of the leaf failed" >&2; exit 1; }

# Write bench at 0.7 V
if [ -n "$pulse" ]; then
    signoff sim studies/write/write_study.toml write_pulse -D views="$out" -D pulse="$pulse" --at vdd=0.7 -j "$jobs" --out "$out/write"
else
    signoff sim signoff/gadsel.toml write -D views="$out" --at vdd=0.7 -j "$jobs" --out "$out/write"
fi
