v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_read_column.sym  Symbol of the read bench's leaf column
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
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=PCHB dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=WLS dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RWLS dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WL dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RWL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=WWL dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=WBL dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=RBL dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=VDD dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=VSS dir=inout}
T {PCHB} -55 -106 0 0 0.2 0.2 {}
T {WLS} -55 -86 0 0 0.2 0.2 {}
T {RWLS} -55 -66 0 0 0.2 0.2 {}
T {WL} -55 -46 0 0 0.2 0.2 {}
T {RWL} -55 -26 0 0 0.2 0.2 {}
T {WWL} -55 -6 0 0 0.2 0.2 {}
T {WBL} -55 14 0 0 0.2 0.2 {}
T {RBL} -55 34 0 0 0.2 0.2 {}
T {VDD} 55 -106 0 1 0.2 0.2 {}
T {VSS} 55 -86 0 1 0.2 0.2 {}
T {@symname} -60 125 0 0 0.25 0.25 {}
T {@name} -60 -140 0 0 0.25 0.25 {}
