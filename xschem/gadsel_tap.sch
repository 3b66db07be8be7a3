v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_tap.sch  Well and substrate tie cell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Well and substrate ties only, no device. WL, WWL and RWL pass across.} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -420 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -100 -380 0 0 {name=p4 lab=WWL}
C {devices/iopin.sym} -100 -340 0 0 {name=p5 lab=RWL}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -260 0 0 {name=p2 lab=VSS}
