v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_wdrv.sch  Column write driver, NAND2 and output inverter
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 220 -700 320 -700 {lab=VDD}
N 220 -760 220 -730 {lab=VDD}
N 220 -670 220 -640 {lab=nand}
N 520 -700 620 -700 {lab=VDD}
N 520 -760 520 -730 {lab=VDD}
N 520 -670 520 -640 {lab=nand}
N 220 -520 320 -520 {lab=VSS}
N 220 -580 220 -550 {lab=nand}
N 220 -490 220 -460 {lab=x}
N 220 -340 320 -340 {lab=VSS}
N 220 -400 220 -370 {lab=x}
N 220 -310 220 -280 {lab=VSS}
N 820 -700 920 -700 {lab=VDD}
N 820 -760 820 -730 {lab=VDD}
N 820 -670 820 -640 {lab=WBL}
N 820 -520 920 -520 {lab=VSS}
N 820 -580 820 -550 {lab=WBL}
N 820 -490 820 -460 {lab=VSS}
C {devices/ipin.sym} -100 -760 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -100 -720 0 0 {name=p2 lab=WE}
C {devices/opin.sym} -60 -680 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -100 -640 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} -100 -600 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -100 -560 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MPD
W="tcleval([gadsel::total_width wdrv MPD w])"
L="tcleval([gadsel::size wdrv MPD l])"
nf="tcleval([gadsel::size wdrv MPD fingers])"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -760 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l4 sig_type=std_logic lab=nand}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MPE
W="tcleval([gadsel::total_width wdrv MPE w])"
L="tcleval([gadsel::size wdrv MPE l])"
nf="tcleval([gadsel::size wdrv MPE fingers])"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l5 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -760 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l8 sig_type=std_logic lab=nand}
C {sky130_fd_pr/nfet_01v8.sym} 200 -520 0 0 {name=MND
W="tcleval([gadsel::total_width wdrv MND w])"
L="tcleval([gadsel::size wdrv MND l])"
nf="tcleval([gadsel::size wdrv MND fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -520 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -580 0 1 {name=l11 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l12 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=MNE
W="tcleval([gadsel::total_width wdrv MNE w])"
L="tcleval([gadsel::size wdrv MNE l])"
nf="tcleval([gadsel::size wdrv MNE fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l13 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MPO
W="tcleval([gadsel::total_width wdrv MPO w])"
L="tcleval([gadsel::size wdrv MPO l])"
nf="tcleval([gadsel::size wdrv MPO fingers])"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l17 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l20 sig_type=std_logic lab=WBL}
C {sky130_fd_pr/nfet_01v8.sym} 800 -520 0 0 {name=MNO
W="tcleval([gadsel::total_width wdrv MNO w])"
L="tcleval([gadsel::size wdrv MNO l])"
nf="tcleval([gadsel::size wdrv MNO fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l21 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -580 0 1 {name=l23 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 820 -460 0 1 {name=l24 sig_type=std_logic lab=VSS}
