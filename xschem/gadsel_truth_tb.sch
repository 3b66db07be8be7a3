v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_truth_tb.sch  Leaf, write driver and precharge against Table 1
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {The row lines, D, WE and PCHB follow the mode map. Each row source drives its line through 1 kOhm, as a row driver would.} -100 -390 0 0 0.3 0.3 {}
T {Level pass: before each mode the switches force every line to the opposite of the bench copy of Table 1, then open as the mode starts. The first edges of the mode are made while forced.} -100 -360 0 0 0.3 0.3 {}
T {Data pass: nothing is forced. Each write starts from the opposite bit, and hold and read run from both bits.} -100 -330 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 500 -200 0 0 {name=vwl value="tcleval([gadsel::truth pwl wl])" savecurrent=false}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l23 sig_type=std_logic lab=wl_drive}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/res.sym} 500 -60 0 0 {name=rdrive_wl value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l25 sig_type=std_logic lab=wl_drive}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l26 sig_type=std_logic lab=wl}
C {devices/vsource.sym} 600 -200 0 0 {name=vwwl value="tcleval([gadsel::truth pwl wwl])" savecurrent=false}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l27 sig_type=std_logic lab=wwl_drive}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l28 sig_type=std_logic lab=0}
C {devices/res.sym} 600 -60 0 0 {name=rdrive_wwl value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l29 sig_type=std_logic lab=wwl_drive}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l30 sig_type=std_logic lab=wwl}
C {devices/vsource.sym} 700 -200 0 0 {name=vrwl value="tcleval([gadsel::truth pwl rwl])" savecurrent=false}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l31 sig_type=std_logic lab=rwl_drive}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l32 sig_type=std_logic lab=0}
C {devices/res.sym} 700 -60 0 0 {name=rdrive_rwl value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l33 sig_type=std_logic lab=rwl_drive}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l34 sig_type=std_logic lab=rwl}
C {devices/vsource.sym} 800 -200 0 0 {name=vd value="tcleval([gadsel::truth pwl d])" savecurrent=false}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l35 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l36 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 -200 0 0 {name=vwe value="tcleval([gadsel::truth pwl we])" savecurrent=false}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l37 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l38 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1000 -200 0 0 {name=vpchb value="tcleval([gadsel::truth pwl pchb])" savecurrent=false}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l39 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l40 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 100 0 0 {name=vforce value="tcleval([gadsel::truth pwl force])" savecurrent=false}
C {devices/lab_pin.sym} 400 70 0 0 {name=l41 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 400 130 0 0 {name=l42 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 260 0 0 {name=vf_wl value="tcleval([gadsel::truth pwl f_wl])" savecurrent=false}
C {devices/lab_pin.sym} 500 230 0 0 {name=l43 sig_type=std_logic lab=f_wl}
C {devices/lab_pin.sym} 500 290 0 0 {name=l44 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 540 120 0 0 {name=sforce_wl model=force_switch}
C {devices/lab_pin.sym} 540 90 0 0 {name=l45 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 540 150 0 0 {name=l46 sig_type=std_logic lab=f_wl}
C {devices/lab_pin.sym} 500 120 0 0 {name=l47 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 500 140 0 0 {name=l48 sig_type=std_logic lab=0}
C {devices/vsource.sym} 650 260 0 0 {name=vf_wwl value="tcleval([gadsel::truth pwl f_wwl])" savecurrent=false}
C {devices/lab_pin.sym} 650 230 0 0 {name=l49 sig_type=std_logic lab=f_wwl}
C {devices/lab_pin.sym} 650 290 0 0 {name=l50 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 690 120 0 0 {name=sforce_wwl model=force_switch}
C {devices/lab_pin.sym} 690 90 0 0 {name=l51 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 690 150 0 0 {name=l52 sig_type=std_logic lab=f_wwl}
C {devices/lab_pin.sym} 650 120 0 0 {name=l53 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 650 140 0 0 {name=l54 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 260 0 0 {name=vf_rwl value="tcleval([gadsel::truth pwl f_rwl])" savecurrent=false}
C {devices/lab_pin.sym} 800 230 0 0 {name=l55 sig_type=std_logic lab=f_rwl}
C {devices/lab_pin.sym} 800 290 0 0 {name=l56 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 840 120 0 0 {name=sforce_rwl model=force_switch}
C {devices/lab_pin.sym} 840 90 0 0 {name=l57 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 840 150 0 0 {name=l58 sig_type=std_logic lab=f_rwl}
C {devices/lab_pin.sym} 800 120 0 0 {name=l59 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 800 140 0 0 {name=l60 sig_type=std_logic lab=0}
C {devices/vsource.sym} 950 260 0 0 {name=vf_wbl value="tcleval([gadsel::truth pwl f_wbl])" savecurrent=false}
C {devices/lab_pin.sym} 950 230 0 0 {name=l61 sig_type=std_logic lab=f_wbl}
C {devices/lab_pin.sym} 950 290 0 0 {name=l62 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 990 120 0 0 {name=sforce_wbl model=force_switch}
C {devices/lab_pin.sym} 990 90 0 0 {name=l63 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 990 150 0 0 {name=l64 sig_type=std_logic lab=f_wbl}
C {devices/lab_pin.sym} 950 120 0 0 {name=l65 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 950 140 0 0 {name=l66 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1100 260 0 0 {name=vf_rbl value="tcleval([gadsel::truth pwl f_rbl])" savecurrent=false}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l67 sig_type=std_logic lab=f_rbl}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l68 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 1140 120 0 0 {name=sforce_rbl model=force_switch}
C {devices/lab_pin.sym} 1140 90 0 0 {name=l69 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l70 sig_type=std_logic lab=f_rbl}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l71 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l72 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 400 290 0 0 {name=l74 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 600 90 0 0 {name=l75 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 600 150 0 0 {name=l76 sig_type=std_logic lab=f_wl}
C {devices/lab_pin.sym} 560 140 0 0 {name=l78 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 750 90 0 0 {name=l79 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 750 150 0 0 {name=l80 sig_type=std_logic lab=f_wwl}
C {devices/lab_pin.sym} 710 140 0 0 {name=l82 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 900 90 0 0 {name=l83 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 900 150 0 0 {name=l84 sig_type=std_logic lab=f_rwl}
C {devices/lab_pin.sym} 860 140 0 0 {name=l86 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1050 90 0 0 {name=l87 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 1050 150 0 0 {name=l88 sig_type=std_logic lab=f_wbl}
C {devices/lab_pin.sym} 1010 140 0 0 {name=l90 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l91 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l92 sig_type=std_logic lab=f_rbl}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l94 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -100 420 0 0 {name=TIMING only_toplevel=false value="tcleval(* Times of lib/timing.tcl and the sequence of lib/truth.tcl
[gadsel::timing]
[gadsel::truth spice_times]
)"}
C {devices/code_shown.sym} -100 600 0 0 {name=SWITCH only_toplevel=false value="
* Forcing switch of the level pass, closed while force is above 0.5 V.
* Open, it passes well under a picoampere from a line.
.model force_switch sw vt=0.5 vh=0.2 ron=1 roff=1e14
"}
C {devices/code_shown.sym} -100 720 0 0 {name=CONTROL only_toplevel=false value="
* Solver settings of gadsel::bench::solver in lib/bench.tcl, and Gear's
* method, which the write and read benches also use
.option abstol=1e-15 gmin=1e-16
.option method=gear

.csparam t_stop = \{t_end\}
.csparam t_max  = \{t_end / 2000\}
.csparam t_step = \{t_end / 20000\}

* benches/truth.tcl judges truth.txt
.control
set wr_singlescale
set wr_vecnames
tran $&t_step $&t_stop 0 $&t_max
wrdata truth.txt force wl wwl rwl wbl rbl xdut.q xdut.qb d we pchb
.endc
"}
