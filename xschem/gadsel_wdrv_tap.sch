v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_wdrv_tap.sch  Driver row filler over the tap strip
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Rails only, no device. WE passes across.} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -340 0 0 {name=p1 lab=WE}
C {devices/iopin.sym} -100 -300 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -100 -260 0 0 {name=p3 lab=VSS}
