v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_dummy.sch  Edge cell: the leaf with its gates on the rails
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 220 -700 320 -700 {lab=VPB}
N 220 -760 220 -730 {lab=VDD}
N 220 -670 220 -640 {lab=Q}
N 220 -640 220 -610 {lab=Q}
N 220 -580 320 -580 {lab=VNB}
N 220 -550 220 -520 {lab=n1}
N 220 -520 220 -490 {lab=n1}
N 220 -460 320 -460 {lab=VNB}
N 220 -430 220 -400 {lab=n2}
N 220 -400 220 -370 {lab=n2}
N 220 -340 320 -340 {lab=VNB}
N 220 -310 220 -280 {lab=VSS}
N 520 -700 620 -700 {lab=VPB}
N 520 -760 520 -730 {lab=VDD}
N 520 -670 520 -640 {lab=QB}
N 520 -640 520 -610 {lab=QB}
N 520 -580 620 -580 {lab=VNB}
N 520 -550 520 -520 {lab=VSS}
N 820 -700 920 -700 {lab=VNB}
N 820 -760 820 -730 {lab=WBL}
N 820 -670 820 -640 {lab=Q}
N 820 -460 920 -460 {lab=VNB}
N 820 -520 820 -490 {lab=RBL}
N 820 -430 820 -400 {lab=QB}
C {devices/ipin.sym} -100 -760 0 0 {name=p1 lab=WL}
C {devices/ipin.sym} -100 -720 0 0 {name=p2 lab=WWL}
C {devices/ipin.sym} -100 -680 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} -100 -640 0 0 {name=p4 lab=WBL}
C {devices/iopin.sym} -100 -600 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -100 -560 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -100 -520 0 0 {name=p7 lab=VSS}
C {devices/iopin.sym} -100 -480 0 0 {name=p8 lab=VPB}
C {devices/iopin.sym} -100 -440 0 0 {name=p9 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M1
W="tcleval([gadsel::total_width bit8t M1 w])"
L="tcleval([gadsel::size bit8t M1 l])"
nf="tcleval([gadsel::size bit8t M1 fingers])"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l1 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 220 -760 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l4 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 200 -580 0 0 {name=M3
W="tcleval([gadsel::total_width bit8t M3 w])"
L="tcleval([gadsel::size bit8t M3 l])"
nf="tcleval([gadsel::size bit8t M3 fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -580 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -580 0 1 {name=l6 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l7 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 -460 0 0 {name=M2
W="tcleval([gadsel::total_width bit8t M2 w])"
L="tcleval([gadsel::size bit8t M2 l])"
nf="tcleval([gadsel::size bit8t M2 fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l8 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l9 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l10 sig_type=std_logic lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=M5
W="tcleval([gadsel::total_width bit8t M5 w])"
L="tcleval([gadsel::size bit8t M5 l])"
nf="tcleval([gadsel::size bit8t M5 fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=M6
W="tcleval([gadsel::total_width bit8t M6 w])"
L="tcleval([gadsel::size bit8t M6 l])"
nf="tcleval([gadsel::size bit8t M6 fingers])"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 520 -760 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l17 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -580 0 0 {name=M7
W="tcleval([gadsel::total_width bit8t M7 w])"
L="tcleval([gadsel::size bit8t M7 l])"
nf="tcleval([gadsel::size bit8t M7 fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -580 0 0 {name=l18 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l19 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 520 -520 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=M4
W="tcleval([gadsel::total_width bit8t M4 w])"
L="tcleval([gadsel::size bit8t M4 l])"
nf="tcleval([gadsel::size bit8t M4 fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l22 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l23 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l24 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 800 -460 0 0 {name=M8
W="tcleval([gadsel::total_width bit8t M8 w])"
L="tcleval([gadsel::size bit8t M8 l])"
nf="tcleval([gadsel::size bit8t M8 fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -460 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l26 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l27 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l28 sig_type=std_logic lab=QB}
