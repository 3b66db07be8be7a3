v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_guard.sch  P+ substrate guard ring
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Substrate ring and its metal1 strap only, no device.} -100 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -260 0 0 {name=p1 lab=VSS}
