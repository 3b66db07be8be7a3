v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_we_hold_tb.sch  Write of 1 with WE falling before WWL
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {A write of 0, then a write of 1 in which WE falls 1 ns before WWL, against the write order of the mode map.} -100 -360 0 0 0.3 0.3 {}
T {The driver then pulls WBL to 0 while M4 is still open. Sources as in gadsel_truth_tb, from the case we_hold of lib/truth.tcl.} -100 -330 0 0 0.3 0.3 {}
C {gadsel_bit8t.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l2 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} -80 40 0 0 {name=l5 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l7 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 80 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 20 0 1 {name=l9 sig_type=std_logic lab=0}
C {gadsel_wdrv.sym} 0 200 0 0 {name=xdrv}
C {devices/lab_pin.sym} -80 160 0 0 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -80 180 0 0 {name=l11 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 80 160 0 1 {name=l12 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 80 180 0 1 {name=l13 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 80 220 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 240 0 1 {name=l15 sig_type=std_logic lab=0}
C {gadsel_pch.sym} 0 -200 0 0 {name=xpch}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l16 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} -80 -210 0 0 {name=l17 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} -80 -190 0 0 {name=l18 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -210 0 1 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 -200 0 0 {name=vvdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 -200 0 0 {name=vwl value="tcleval([gadsel::truth pwl wl we_hold])" savecurrent=false}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l23 sig_type=std_logic lab=wl_drive}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/res.sym} 500 -60 0 0 {name=rdrive_wl value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l25 sig_type=std_logic lab=wl_drive}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l26 sig_type=std_logic lab=wl}
C {devices/vsource.sym} 600 -200 0 0 {name=vwwl value="tcleval([gadsel::truth pwl wwl we_hold])" savecurrent=false}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l27 sig_type=std_logic lab=wwl_drive}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l28 sig_type=std_logic lab=0}
C {devices/res.sym} 600 -60 0 0 {name=rdrive_wwl value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l29 sig_type=std_logic lab=wwl_drive}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l30 sig_type=std_logic lab=wwl}
C {devices/vsource.sym} 700 -200 0 0 {name=vrwl value="tcleval([gadsel::truth pwl rwl we_hold])" savecurrent=false}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l31 sig_type=std_logic lab=rwl_drive}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l32 sig_type=std_logic lab=0}
C {devices/res.sym} 700 -60 0 0 {name=rdrive_rwl value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l33 sig_type=std_logic lab=rwl_drive}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l34 sig_type=std_logic lab=rwl}
C {devices/vsource.sym} 800 -200 0 0 {name=vd value="tcleval([gadsel::truth pwl d we_hold])" savecurrent=false}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l35 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l36 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 -200 0 0 {name=vwe value="tcleval([gadsel::truth pwl we we_hold])" savecurrent=false}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l37 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l38 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1000 -200 0 0 {name=vpchb value="tcleval([gadsel::truth pwl pchb we_hold])" savecurrent=false}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l39 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l40 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -100 420 0 0 {name=TIMING only_toplevel=false value="tcleval(* Times of lib/timing.tcl and the case we_hold of lib/truth.tcl
[gadsel::timing]
[gadsel::truth spice_times we_hold]
)"}
C {devices/code_shown.sym} -100 600 0 0 {name=CONTROL only_toplevel=false value="
* Solver settings of gadsel::bench::solver in lib/bench.tcl, and Gear's
* method, as in the truth testbench
.option abstol=1e-15 gmin=1e-16
.option method=gear

.csparam t_stop = \{t_end\}
.csparam t_max  = \{t_end / 2000\}
.csparam t_step = \{t_end / 20000\}

* benches/we_hold.tcl judges we_hold.txt
.control
set wr_singlescale
set wr_vecnames
tran $&t_step $&t_stop 0 $&t_max
wrdata we_hold.txt wl wwl rwl wbl rbl xdut.q xdut.qb d we pchb
.endc
"}
