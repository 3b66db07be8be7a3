v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_pch.sym  Symbol of the RBL precharge
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PCHB dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=WBL dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=RBL dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=VDD dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=VSS dir=inout}
T {PCHB} -55 -36 0 0 0.2 0.2 {}
T {WBL} -55 -16 0 0 0.2 0.2 {}
T {RBL} -55 4 0 0 0.2 0.2 {}
T {VDD} 55 -36 0 1 0.2 0.2 {}
T {VSS} 55 -16 0 1 0.2 0.2 {}
T {@symname} -60 55 0 0 0.25 0.25 {}
T {@name} -60 -70 0 0 0.25 0.25 {}
