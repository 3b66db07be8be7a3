#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# access_check.sh  Write pulses and read drop of a candidate leaf
# ----------------------------------------------------------------------------
set -euo pipefail

# Arguments
usage="usage: studies/cell_study/access_check.sh NETLIST CORNER TEMPERATURE VDD VDDH"
netlist=${1:?$usage}
corner=${2:?$usage}
temperature=${3:?$usage}
vdd=${4:?$usage}
vddh=${5:?$usage}
[ -s "$netlist" ] || { echo "access_check: $netlist is missing" >&2; exit 1; }
for value in "$temperature" "$vdd" "$vddh"; do
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "access_check: '$value' is not a number" >&2; exit 1; }
done
netlist=$(realpath "$netlist")
kit=$(tclsh lib/header.tcl "$corner" "$temperature")
pulses="0.5n 1n 2n 5n 10n 20n 50n 100n 200n 500n 1u 2u 5u"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$work/.spiceinit"

# Kit, cell and supply
header="* gadsel_bit8t access check
$kit
.include $netlist
vvdd vdd 0 $vdd"

# ----------------------------------------------------------------------------
# Writes
# ----------------------------------------------------------------------------
# From the opposite bit, each pulse of the list

for bit in 0 1; do
    cat > "$work/write$bit.sp" <<DECK
$header
.param pw=1n
x1 wl wwl rwl wbl rbl vdd 0 vdd 0 gadsel_bit8t
vwl wl 0 pwl(0 $vdd 1n $vdd 1.02n 0 {3n+pw} 0 {3.02n+pw} $vdd)
vwwl wwl 0 pwl(0 0 2n 0 2.02n $vddh {2.02n+pw} $vddh {2.04n+pw} 0)
vwbl wbl 0 $(awk -v b=$bit -v v=$vdd 'BEGIN { print b * v }')
vrwl rwl 0 0
vrbl rbl 0 $vdd
.ic v(x1.q)=$(awk -v b=$bit -v v=$vdd 'BEGIN { print (1 - b) * v }') v(x1.qb)=$(awk -v b=$bit -v v=$vdd 'BEGIN { print b * v }')
.control
foreach width $pulses
  alterparam pw = \$width
  reset
  let stop = 3.02e-9 + \$width + max(20e-9, \$width)
  tran 10p \$&stop 0
  let q_end = v(x1.q)[length(v(x1.q)) - 1]
  let qb_end = v(x1.qb)[length(v(x1.qb)) - 1]
  echo "result \$width \$&q_end \$&qb_end"
  destroy all
end
.endc
.end
DECK
done

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
# Sixteen leaves on one RBL, then every bit inverted

for case in read discharge_other; do
    {
        echo "$header"
        echo "vwl0 wl0 0 pwl(0 $vdd 1n $vdd 1.02n 0 13n 0 13.02n $vdd)"
        echo "vrwl0 rwl0 0 pwl(0 0 2n 0 2.02n $vdd 12.02n $vdd 12.04n 0)"
        echo "vwl wl 0 $vdd"
        echo "vrwl rwl 0 0"
        echo "vwwl wwl 0 0"
        echo "vwbl wbl 0 0"
        echo "x0 wl0 wwl rwl0 wbl rbl vdd 0 vdd 0 gadsel_bit8t"
        conditions=".ic v(rbl)=$vdd"
        selected=1; others=0
        [ "$case" = discharge_other ] && { selected=0; others=1; }
        conditions="$conditions v(x0.q)=$(awk -v b=$selected -v v=$vdd 'BEGIN { print b * v }') v(x0.qb)=$(awk -v b=$selected -v v=$vdd 'BEGIN { print (1 - b) * v }')"
        for cell in $(seq 1 15); do
            echo "x$cell wl wwl rwl wbl rbl vdd 0 vdd 0 gadsel_bit8t"
            conditions="$conditions v(x$cell.q)=$(awk -v b=$others -v v=$vdd 'BEGIN { print b * v }') v(x$cell.qb)=$(awk -v b=$others -v v=$vdd 'BEGIN { print (1 - b) * v }')"
        done
        echo "$conditions"
        cat <<DECK
.control
tran 5p 40n 0
meas tran rbl_start find v(rbl) at=2n
meas tran rbl_10 find v(rbl) at=12n
meas tran qb_peak max v(x0.qb) from=2n to=12n
let q_end = v(x0.q)[length(v(x0.q)) - 1]
let drop = rbl_start - rbl_10
echo "result \$&drop \$&qb_peak \$&q_end"
.endc
.end
DECK
    } > "$work/$case.sp"
done

run() {
    (cd "$work" && ngspice -b "$1.sp" > "$1.log" 2>&1) && ! grep -qi 'error' "$work/$1.log" ||
        { echo "access_check: ngspice failed on $1.sp" >&2; tail -20 "$work/$1.log" >&2; return 1; }
}
status=0
for job in write0 write1 read discharge_other; do run $job & done
for job in 1 2 3 4; do wait -n || status=1; done
[ $status -eq 0 ] || exit 1

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

for bit in 0 1; do
    tclsh studies/cell_study/access_figures.tcl write $bit "$vdd" "$(wc -w <<< "$pulses")" "$work/write$bit.log"
done
tclsh studies/cell_study/access_figures.tcl read "$work/read.log" "$work/discharge_other.log"
