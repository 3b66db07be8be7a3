v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_pair.sch  Separate n and p devices on a shared gate
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 220 -460 320 -460 {lab=VPB}
N 220 -520 220 -490 {lab=SP}
N 220 -430 220 -400 {lab=DP}
N 220 -280 320 -280 {lab=VNB}
N 220 -340 220 -310 {lab=DN}
N 220 -250 220 -220 {lab=SN}
C {devices/ipin.sym} -100 -500 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -100 -460 0 0 {name=p2 lab=DN}
C {devices/iopin.sym} -100 -420 0 0 {name=p3 lab=SN}
C {devices/iopin.sym} -100 -380 0 0 {name=p4 lab=DP}
C {devices/iopin.sym} -100 -340 0 0 {name=p5 lab=SP}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -100 -260 0 0 {name=p7 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=MP
W="tcleval([gadsel::total_width pair wp])"
L="tcleval([gadsel::size pair l])"
nf="tcleval([gadsel::size pair fingers])"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l3 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=DP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=MN
W="tcleval([gadsel::total_width pair wn])"
L="tcleval([gadsel::size pair l])"
nf="tcleval([gadsel::size pair fingers])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l6 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l7 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l8 sig_type=std_logic lab=SN}
