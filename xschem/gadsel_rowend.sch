v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_rowend.sch  Row-end strap with well ties
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Well and substrate ties and the row line vias only, no device.} -100 -120 0 0 0.4 0.4 {}
T {VPB and VNB are the n-well and the substrate, tied to VDD and VSS in the layout.} -100 -80 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -420 0 0 {name=p1 lab=WL}
C {devices/iopin.sym} -100 -380 0 0 {name=p2 lab=WWL}
C {devices/iopin.sym} -100 -340 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} -100 -300 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -100 -260 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -100 -220 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -100 -180 0 0 {name=p7 lab=VNB}
