v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_dummy.sym  Symbol of the edge cell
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WL dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WWL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=RWL dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=WBL dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=RBL dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VPB dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VNB dir=inout}
T {WL} -55 -46 0 0 0.2 0.2 {}
T {WWL} -55 -26 0 0 0.2 0.2 {}
T {RWL} -55 -6 0 0 0.2 0.2 {}
T {WBL} -55 14 0 0 0.2 0.2 {}
T {RBL} -55 34 0 0 0.2 0.2 {}
T {VDD} 55 -46 0 1 0.2 0.2 {}
T {VSS} 55 -26 0 1 0.2 0.2 {}
T {VPB} 55 -6 0 1 0.2 0.2 {}
T {VNB} 55 14 0 1 0.2 0.2 {}
T {@symname} -60 65 0 0 0.25 0.25 {}
T {@name} -60 -80 0 0 0.25 0.25 {}
