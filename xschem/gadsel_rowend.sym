v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_rowend.sym  Symbol of the row-end strap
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
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=WL dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=WWL dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=RWL dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=VDD dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=VSS dir=inout}
B 5 57.5 7.5 62.5 12.5 {name=VPB dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=VNB dir=inout}
T {WL} -35 -26 0 0 0.2 0.2 {}
T {WWL} -35 -6 0 0 0.2 0.2 {}
T {RWL} -35 14 0 0 0.2 0.2 {}
T {VDD} 35 -36 0 1 0.2 0.2 {}
T {VSS} 35 -16 0 1 0.2 0.2 {}
T {VPB} 35 4 0 1 0.2 0.2 {}
T {VNB} 35 24 0 1 0.2 0.2 {}
T {@symname} -40 55 0 0 0.25 0.25 {}
T {@name} -40 -70 0 0 0.25 0.25 {}
