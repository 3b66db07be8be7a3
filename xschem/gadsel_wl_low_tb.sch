v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_wl_low_tb.sch  Stored bits of the leaf with WL held low
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {x0 holds 0 and x1 holds 1. WL falls and RWL rises at t_edge and both stay there until the end.} -100 -330 0 0 0.3 0.3 {}
T {RBL is held at its precharged level, which lifts QB of a stored 1 for the whole time.} -100 -300 0 0 0.3 0.3 {}
C {gadsel_bit8t.sym} 0 0 0 0 {name=x0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l2 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} -80 40 0 0 {name=l5 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l7 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 80 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 20 0 1 {name=l9 sig_type=std_logic lab=0}
C {gadsel_bit8t.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l10 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l11 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 220 20 0 0 {name=l13 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 220 40 0 0 {name=l14 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -20 0 1 {name=l16 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 380 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 20 0 1 {name=l18 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 -100 0 0 {name=vvdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} 700 -100 0 0 {name=vwl value="pwl(0 \{wl_hold*vdd\} \{t_edge\} \{wl_hold*vdd\} \{2*t_edge\} \{wl_read*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l21 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 -100 0 0 {name=vrwl value="pwl(0 \{rwl_hold*vdd\} \{t_edge\} \{rwl_hold*vdd\} \{2*t_edge\} \{rwl_read*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l23 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 40 0 0 {name=vwwl value="tcleval(dc [gadsel::level [list hold read] WWL])" savecurrent=false}
C {devices/lab_pin.sym} 600 10 0 0 {name=l25 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 600 70 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/vsource.sym} 700 40 0 0 {name=vwbl value="tcleval(dc [gadsel::level [list hold read] WBL])" savecurrent=false}
C {devices/lab_pin.sym} 700 10 0 0 {name=l27 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 700 70 0 0 {name=l28 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 40 0 0 {name=vrbl value="tcleval(dc [gadsel::level [list hold read] RBL])" savecurrent=false}
C {devices/lab_pin.sym} 800 10 0 0 {name=l29 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 800 70 0 0 {name=l30 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -100 240 0 0 {name=TIMING only_toplevel=false value="tcleval(* Times of lib/timing.tcl and levels of lib/modes.tcl, 1 for VDD
[gadsel::timing]
.param [gadsel::levels [list WL RWL] [list hold read]]
)"}
C {devices/code_shown.sym} -100 400 0 0 {name=CONTROL only_toplevel=false value="
.ic v(x0.q)=0 v(x0.qb)=\{vdd\} v(x1.q)=\{vdd\} v(x1.qb)=0

* Solver settings of gadsel::bench::solver in lib/bench.tcl, and Gear's
* method, which the write and read benches also use
.option abstol=1e-15 gmin=1e-16
.option method=gear

* The transient lasts ten times the longest WL-low time of lib/timing.tcl,
* at least 1 ms, with a point every five hundredth of it at least.
.param t_horizon = \{max(10*t_wl_low, 1m)\}
.csparam t_stop = \{t_horizon\}
.csparam t_max  = \{t_horizon / 500\}
.csparam t_step = \{t_horizon / 5000\}

* benches/wl_low.tcl judges wl_low.txt
.control
set wr_singlescale
set wr_vecnames
tran $&t_step $&t_stop 0 $&t_max
wrdata wl_low.txt wl rwl x0.q x0.qb x1.q x1.qb
.endc
"}
C {devices/code_shown.sym} -100 900 0 0 {name=CACE only_toplevel=false spice_ignore="tcleval([gadsel::cace_block])" value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}

.control
echo CACE\{vdd\} > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
