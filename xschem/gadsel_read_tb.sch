v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_read_tb.sch  Read of a 16-leaf column, both data cases
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Column one reads the selected leaf at Q = 1 beside fifteen leaves at Q = 0, column zero the opposite.} -100 -330 0 0 0.3 0.3 {}
T {Both columns share the row lines, as two columns of one array, so one transient gives both cases.} -100 -300 0 0 0.3 0.3 {}
T {Read 1 lasts twice the read time of lib/timing.tcl, at least 20 ns. Read 2 holds WL low for the longest WL-low time.} -100 -270 0 0 0.3 0.3 {}
T {vwbl stands for gadsel_wdrv with WE low. No capacitor is added: RBL carries the extracted wiring of the cells.} -100 -240 0 0 0.3 0.3 {}
C {gadsel_read_column.sym} 0 0 0 0 {name=xone}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l1 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l2 sig_type=std_logic lab=wl_sel}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l3 sig_type=std_logic lab=rwl_sel}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l4 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l5 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} -80 0 0 0 {name=l6 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -80 20 0 0 {name=l7 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} -80 40 0 0 {name=l8 sig_type=std_logic lab=rbl_one}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l10 sig_type=std_logic lab=0}
C {gadsel_read_column.sym} 300 0 0 0 {name=xzero}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l11 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l12 sig_type=std_logic lab=wl_sel}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l13 sig_type=std_logic lab=rwl_sel}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l14 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l15 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 220 20 0 0 {name=l17 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 220 40 0 0 {name=l18 sig_type=std_logic lab=rbl_zero}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 -100 0 0 {name=vvdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/vsource.sym} 700 -100 0 0 {name=vwl value="tcleval(dc [gadsel::level [list hold] WL])" savecurrent=false}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l23 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 -100 0 0 {name=vrwl value="tcleval(dc [gadsel::level [list hold] RWL])" savecurrent=false}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l25 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 -100 0 0 {name=vwwl value="tcleval(dc [gadsel::level [list hold read] WWL])" savecurrent=false}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l27 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l28 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1000 -100 0 0 {name=vwbl value="tcleval(dc [gadsel::level [list hold read] WBL])" savecurrent=false}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l29 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l30 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 40 0 0 {name=vwl_sel value="pwl(0 \{wl_hold*vdd\} \{t_first\} \{wl_hold*vdd\} \{t_first+t_edge\} \{wl_read*vdd\} \{t_end1+t_edge+t_gap\} \{wl_read*vdd\} \{t_end1+2*t_edge+t_gap\} \{wl_hold*vdd\} \{t_second\} \{wl_hold*vdd\} \{t_second+t_edge\} \{wl_read*vdd\} \{t_second+t_wl_low\} \{wl_read*vdd\} \{t_second+t_wl_low+t_edge\} \{wl_hold*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 600 10 0 0 {name=l31 sig_type=std_logic lab=wl_sel}
C {devices/lab_pin.sym} 600 70 0 0 {name=l32 sig_type=std_logic lab=0}
C {devices/vsource.sym} 700 40 0 0 {name=vrwl_sel value="pwl(0 \{rwl_hold*vdd\} \{t_first\} \{rwl_hold*vdd\} \{t_first+t_edge\} \{rwl_read*vdd\} \{t_end1\} \{rwl_read*vdd\} \{t_end1+t_edge\} \{rwl_hold*vdd\} \{t_second\} \{rwl_hold*vdd\} \{t_second+t_edge\} \{rwl_read*vdd\} \{t_second+t_wl_low-t_edge-t_gap\} \{rwl_read*vdd\} \{t_second+t_wl_low-t_gap\} \{rwl_hold*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 700 10 0 0 {name=l33 sig_type=std_logic lab=rwl_sel}
C {devices/lab_pin.sym} 700 70 0 0 {name=l34 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 40 0 0 {name=vpchb value="pwl(0 \{pchb_before_read*vdd\} \{t_first-t_edge-t_gap\} \{pchb_before_read*vdd\} \{t_first-t_gap\} \{pchb_read*vdd\} \{t_end1+2*t_edge+2*t_gap\} \{pchb_read*vdd\} \{t_end1+3*t_edge+2*t_gap\} \{pchb_before_read*vdd\} \{t_second-t_edge-t_gap\} \{pchb_before_read*vdd\} \{t_second-t_gap\} \{pchb_read*vdd\} \{t_second+t_wl_low+t_edge+t_gap\} \{pchb_read*vdd\} \{t_second+t_wl_low+2*t_edge+t_gap\} \{pchb_before_read*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 800 10 0 0 {name=l35 sig_type=std_logic lab=pchb}
C {devices/lab_pin.sym} 800 70 0 0 {name=l36 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -100 240 0 0 {name=TIMING only_toplevel=false value="tcleval(* Times of lib/timing.tcl and levels of lib/modes.tcl, 1 for VDD
[gadsel::timing]
.param [gadsel::levels [list WL RWL] [list hold read]]
.param [gadsel::controls read]
)"}
C {devices/code_shown.sym} -100 420 0 0 {name=SEQUENCE only_toplevel=false value="
* Read 1 samples the row's 10 ns within a window of twice the read time.
* Read 2 starts after a full precharge and holds WL low for t_wl_low.
.param t_sample = 10n
.param t_window = \{max(2*t_read, 2*t_sample)\}
.param t_first  = \{t_edge + t_gap + t_precharge\}
.param t_end1   = \{t_first + t_window\}
.param t_second = \{t_end1 + 3*t_edge + 3*t_gap + t_precharge\}
.param t_stop   = \{t_second + t_wl_low + 2*t_edge + t_gap + t_precharge\}
"}
C {devices/code_shown.sym} -100 640 0 0 {name=STATE only_toplevel=false value="
* Stored bits
.ic v(xone.x0.q)=\{vdd\} v(xone.x0.qb)=0 v(xzero.x0.q)=0 v(xzero.x0.qb)=\{vdd\}
.ic v(xone.x1.q)=0 v(xone.x1.qb)=\{vdd\} v(xzero.x1.q)=\{vdd\} v(xzero.x1.qb)=0
.ic v(xone.x2.q)=0 v(xone.x2.qb)=\{vdd\} v(xzero.x2.q)=\{vdd\} v(xzero.x2.qb)=0
.ic v(xone.x3.q)=0 v(xone.x3.qb)=\{vdd\} v(xzero.x3.q)=\{vdd\} v(xzero.x3.qb)=0
.ic v(xone.x4.q)=0 v(xone.x4.qb)=\{vdd\} v(xzero.x4.q)=\{vdd\} v(xzero.x4.qb)=0
.ic v(xone.x5.q)=0 v(xone.x5.qb)=\{vdd\} v(xzero.x5.q)=\{vdd\} v(xzero.x5.qb)=0
.ic v(xone.x6.q)=0 v(xone.x6.qb)=\{vdd\} v(xzero.x6.q)=\{vdd\} v(xzero.x6.qb)=0
.ic v(xone.x7.q)=0 v(xone.x7.qb)=\{vdd\} v(xzero.x7.q)=\{vdd\} v(xzero.x7.qb)=0
.ic v(xone.x8.q)=0 v(xone.x8.qb)=\{vdd\} v(xzero.x8.q)=\{vdd\} v(xzero.x8.qb)=0
.ic v(xone.x9.q)=0 v(xone.x9.qb)=\{vdd\} v(xzero.x9.q)=\{vdd\} v(xzero.x9.qb)=0
.ic v(xone.x10.q)=0 v(xone.x10.qb)=\{vdd\} v(xzero.x10.q)=\{vdd\} v(xzero.x10.qb)=0
.ic v(xone.x11.q)=0 v(xone.x11.qb)=\{vdd\} v(xzero.x11.q)=\{vdd\} v(xzero.x11.qb)=0
.ic v(xone.x12.q)=0 v(xone.x12.qb)=\{vdd\} v(xzero.x12.q)=\{vdd\} v(xzero.x12.qb)=0
.ic v(xone.x13.q)=0 v(xone.x13.qb)=\{vdd\} v(xzero.x13.q)=\{vdd\} v(xzero.x13.qb)=0
.ic v(xone.x14.q)=0 v(xone.x14.qb)=\{vdd\} v(xzero.x14.q)=\{vdd\} v(xzero.x14.qb)=0
.ic v(xone.x15.q)=0 v(xone.x15.qb)=\{vdd\} v(xzero.x15.q)=\{vdd\} v(xzero.x15.qb)=0
"}
C {devices/code_shown.sym} -100 1020 0 0 {name=CONTROL only_toplevel=false value="
* Solver settings of gadsel::bench::solver in lib/bench.tcl, and Gear's
* method, which the write bench also uses
.option abstol=1e-15 gmin=1e-16
.option method=gear

* The step is bounded so that the long hold of read 2 keeps a point every
* thousandth of the transient.
.csparam t_stop = \{t_stop\}
.csparam t_max  = \{t_stop / 1000\}
.csparam t_step = \{t_stop / 10000\}

* benches/read.tcl judges read.txt
.control
set wr_singlescale
set wr_vecnames
set probes = ( wl_sel rwl_sel pchb rbl_one rbl_zero )
foreach column xone xzero
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set probes = ( $probes \{$column\}.x\{$row\}.q \{$column\}.x\{$row\}.qb )
  end
end
tran $&t_step $&t_stop 0 $&t_max
wrdata read.txt $probes
.endc
"}
C {devices/code_shown.sym} -100 1560 0 0 {name=CACE only_toplevel=false spice_ignore="tcleval([gadsel::cace_block])" value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}

* Leaf and precharge as signoff extracts them, ahead of the schematic
* copies that xschem writes below, which ngspice then ignores
.include CACE\{root\}/extracted/gadsel_pch.spice
.include CACE\{root\}/extracted/gadsel_bit8t.spice

.control
echo CACE\{vdd\} > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
