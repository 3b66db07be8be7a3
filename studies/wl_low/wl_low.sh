#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# wl_low.sh  Time a stored 0 survives with WL low
# ----------------------------------------------------------------------------
set -euo pipefail

# Arguments
# NETLIST CORNER TEMPERATURE VDD, each with a default
netlist=${1:-build/signoff/gadsel/netlists/gadsel_bit8t.spice}
corner=${2:-fs}
temperature=${3:-85}
vdd=${4:-0.7}
[ -s "$netlist" ] || { echo "wl_low: $netlist is missing" >&2; exit 1; }
netlist=$(realpath "$netlist")
kit=$(tclsh lib/header.tcl "$corner" "$temperature")
start=$(date +%s.%N)

# M1 by its wiring: pfet, gate qb, one side on q
pullup=$(awk 'tolower($0) ~ /pfet/ && tolower($3) == "qb" &&
    (tolower($2) == "q" || tolower($4) == "q") { print tolower($1); exit }' "$netlist")
[ -n "$pullup" ] || { echo "wl_low: no pull-up on q in $netlist" >&2; exit 1; }

work=$(mktemp -d)
trap 'wait; rm -rf "$work"' EXIT
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$work/.spiceinit"

# Shared cell and supplies
header="* gadsel_bit8t with WL low
$kit
.include $netlist
x1 wl wwl rwl wbl rbl vdd 0 vdd 0 gadsel_bit8t
vdd vdd 0 $vdd
vwwl wwl 0 0
vwbl wbl 0 0"

# Transient from the WL fall
cat > "$work/tran.sp" <<DECK
$header
vwl wl 0 pwl(0 $vdd 2n $vdd 2.02n 0)
vrwl rwl 0 pwl(0 0 2n 0 2.02n $vdd)
crbl rbl 0 10f
.ic v(x1.q)=0 v(x1.qb)=$vdd v(rbl)=$vdd
.control
tran 10p 1m 0 0.1u
meas tran edge when v(wl)=$vdd/2 fall=1
meas tran q_start find v(x1.q) at=3n
meas tran q_peak max v(x1.q) from=3n
echo "result q_start \$&q_start"
if q_peak > $vdd/2
  meas tran flip when v(x1.q)=$vdd/2 rise=1
  let flip_us = (flip - edge)*1e6
  echo "result flip_us \$&flip_us"
else
  echo "result flip_us none"
end
.endc
.end
DECK

# Current into Q at nine points
cat > "$work/op.sp" <<DECK
$header
vwl wl 0 0
vrwl rwl 0 $vdd
vrbl rbl 0 $vdd
vq x1.q 0 0
.control
let point = 0
while point le 8
  let q = point*$vdd/16
  alter vq dc = \$&q
  op
  let net = i(vq)
  * id is the channel current, positive from VDD into q with either side named drain
  let pullup = @m.x1.$pullup.msky130_fd_pr__pfet_01v8[id]
  echo "result op \$&q \$&net \$&pullup"
  let point = point + 1
end
.endc
.end
DECK

# Capacitance on Q at nine points
# The inductor holds the bias at DC and is open at 100 MHz
cat > "$work/ac.sp" <<DECK
$header
vwl wl 0 0
vrwl rwl 0 $vdd
vrbl rbl 0 $vdd
vq bias 0 0
lq bias x1.q 1e6
iq 0 x1.q dc 0 ac 1
.control
let point = 0
while point le 8
  let q = point*$vdd/16
  alter vq dc = \$&q
  ac lin 1 100meg 100meg
  let capacitance = real(1/(2*pi*frequency*mag(v(x1.q))))
  let phase = real(vp(x1.q))*180/pi
  echo "result ac \$&q \$&capacitance \$&phase"
  let point = point + 1
end
.endc
.end
DECK

run() {
    (cd "$work" && ngspice -b "$1.sp" > "$1.log" 2>&1) && ! grep -qi error "$work/$1.log" ||
        { echo "wl_low: ngspice failed on $1.sp" >&2; cat "$work/$1.log" >&2; return 1; }
}
run tran & transient_job=$!
run op
run ac
wait "$transient_job"

# Hand estimates, single point and integrated
# From the current into Q (operating points) and the capacitance on Q (AC)
grep -h '^result' "$work/tran.log" "$work/op.log" "$work/ac.log" | awk -v vdd="$vdd" -v start="$start" -v end="$(date +%s.%N)" '
    $2 == "q_start" { q_start = $3 }
    $2 == "flip_us" { flip = $3 }
    $2 == "op" { op_points++; q[op_points] = $3; net[op_points] = $4; pullup[op_points] = $5 }
    $2 == "ac" { ac_points++; capacitance[ac_points] = $4; phase[ac_points] = $5 }
    END {
        if (flip == "" || q_start == "" || op_points != 9 || ac_points != 9) { print "wl_low: missing measurement" > "/dev/stderr"; exit 1 }
        hand = capacitance[1] * (vdd/2 - q_start) / pullup[1] * 1e6
        # dt = C dV / I by trapezoids
        # Net current, so junction and nfet leakage count
        # Q_start to 0 at the Q = 0 values
        integral = capacitance[1] * (0 - q_start) / net[1]
        for (point = 1; point <= 9; point++) if (net[point] <= 0) stalled = 1
        for (point = 1; point < 9; point++)
            integral += (capacitance[point] / net[point] + capacitance[point+1] / net[point+1]) / 2 * (q[point+1] - q[point])
        printf "flip_us = %s\n", flip
        printf "q_start_mv = %.2f\n", q_start * 1e3
        printf "leak_na = %.4g\n", pullup[1] * 1e9
        printf "net_na = %.4g\n", net[1] * 1e9
        printf "cap_ff = %.4g\n", capacitance[1] * 1e15
        printf "cap_phase_deg = %.1f\n", phase[1]
        printf "hand_us = %.4g\n", hand
        printf "ratio = %s\n", flip == "none" ? "none" : sprintf("%.3f", flip / hand)
        printf "net_half_na = %.4g\n", net[9] * 1e9
        printf "cap_half_ff = %.4g\n", capacitance[9] * 1e15
        if (stalled) { print "integral_us = none"; print "integral_ratio = none" }
        else {
            printf "integral_us = %.4g\n", integral * 1e6
            printf "integral_ratio = %s\n", flip == "none" ? "none" : sprintf("%.3f", flip / (integral * 1e6))
        }
        printf "seconds = %.1f\n", end - start
        if (flip == "none") print "wl_low: Q did not reach VDD/2 within 1 ms" > "/dev/stderr"
    }'
