v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_hold_tb.sch  Hold testbench with forcing on Q and QB
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Line sources at the hold levels of lib/modes.tcl.} -100 -260 0 0 0.3 0.3 {}
T {rfq and rfqb are open (1e30) until a sweep sets one of them to 1 Ohm.} -100 -230 0 0 0.3 0.3 {}
C {gadsel_bit8t_hold.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l2 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} -80 40 0 0 {name=l5 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l7 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 80 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 20 0 1 {name=l9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 80 40 0 1 {name=l10 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 60 0 1 {name=l11 sig_type=std_logic lab=qb}
C {devices/vsource.sym} 300 -100 0 0 {name=vvdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 -100 0 0 {name=vwl value="tcleval(dc [gadsel::level hold WL])" savecurrent=false}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l14 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 -100 0 0 {name=vrbl value="tcleval(dc [gadsel::level hold RBL])" savecurrent=false}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l16 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 40 0 0 {name=vwwl value="tcleval(dc [gadsel::level hold WWL])" savecurrent=false}
C {devices/lab_pin.sym} 300 10 0 0 {name=l18 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 300 70 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 40 0 0 {name=vrwl value="tcleval(dc [gadsel::level hold RWL])" savecurrent=false}
C {devices/lab_pin.sym} 400 10 0 0 {name=l20 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 400 70 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 40 0 0 {name=vwbl value="tcleval(dc [gadsel::level hold WBL])" savecurrent=false}
C {devices/lab_pin.sym} 500 10 0 0 {name=l22 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 500 70 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 200 0 0 {name=vfq value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 300 170 0 0 {name=l24 sig_type=std_logic lab=force_q}
C {devices/lab_pin.sym} 300 230 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/res.sym} 380 200 0 0 {name=rfq value=1e30 m=1}
C {devices/lab_pin.sym} 380 170 0 0 {name=l26 sig_type=std_logic lab=force_q}
C {devices/lab_pin.sym} 380 230 0 0 {name=l27 sig_type=std_logic lab=q}
C {devices/vsource.sym} 500 200 0 0 {name=vfqb value="dc 0" savecurrent=false}
C {devices/lab_pin.sym} 500 170 0 0 {name=l28 sig_type=std_logic lab=force_qb}
C {devices/lab_pin.sym} 500 230 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/res.sym} 580 200 0 0 {name=rfqb value=1e30 m=1}
C {devices/lab_pin.sym} 580 170 0 0 {name=l30 sig_type=std_logic lab=force_qb}
C {devices/lab_pin.sym} 580 230 0 0 {name=l31 sig_type=std_logic lab=qb}
C {devices/code_shown.sym} -100 320 0 0 {name=CACE only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}

* Leaf with Q and QB brought out, through 0 V sources on its inner nets
.subckt gadsel_bit8t_hold WL WWL RWL WBL RBL VDD VSS VPB VNB Q QB
x0 WL WWL RWL WBL RBL VDD VSS VPB VNB gadsel_bit8t
vq Q x0.q 0
vqb QB x0.qb 0
.ends gadsel_bit8t_hold

* Solver settings of gadsel::bench::solver in lib/bench.tcl
.option abstol=1e-15 gmin=1e-16

* Curves are read on the inner nets, which the 0 V sources tie to the
* forced nodes
.control
let supply = CACE\{vdd\}
let low = -0.02 * supply
let high = 1.02 * supply
let step = supply / 400

alter rfq = 1e30
alter rfqb = 1
dc vfqb $&low $&high $&step
wrdata CACE\{simpath\}/invL_up.txt v(x1.x0.qb) v(x1.x0.q)
destroy all
dc vfqb $&high $&low -$&step
wrdata CACE\{simpath\}/invL_down.txt v(x1.x0.qb) v(x1.x0.q)
destroy all

alter rfqb = 1e30
alter rfq = 1
dc vfq $&low $&high $&step
wrdata CACE\{simpath\}/invR_up.txt v(x1.x0.q) v(x1.x0.qb)
destroy all
dc vfq $&high $&low -$&step
wrdata CACE\{simpath\}/invR_down.txt v(x1.x0.q) v(x1.x0.qb)
destroy all

echo $&supply > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
quit
.endc
"}
