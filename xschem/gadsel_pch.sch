v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_pch.sch  RBL precharge pfet of one column
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 220 -300 320 -300 {lab=VDD}
N 220 -360 220 -330 {lab=VDD}
N 220 -270 220 -240 {lab=RBL}
T {WBL passes the cell on metal2 and meets no device} -100 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 -400 0 0 {name=p1 lab=PCHB}
C {devices/iopin.sym} -100 -360 0 0 {name=p2 lab=WBL}
C {devices/iopin.sym} -100 -320 0 0 {name=p3 lab=RBL}
C {devices/iopin.sym} -100 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -100 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP
W="tcleval([gadsel::total_width pch MP w])"
L="tcleval([gadsel::size pch MP l])"
nf="tcleval([gadsel::size pch MP fingers])"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l4 sig_type=std_logic lab=RBL}
