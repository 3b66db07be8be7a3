v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_pair.sym  Symbol of the shared-gate device pair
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
B 5 -82.5 -42.5 -77.5 -37.5 {name=G dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=SN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=DP dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=SP dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VPB dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VNB dir=inout}
T {G} -55 -46 0 0 0.2 0.2 {}
T {DN} -55 -26 0 0 0.2 0.2 {}
T {SN} -55 -6 0 0 0.2 0.2 {}
T {DP} -55 14 0 0 0.2 0.2 {}
T {SP} -55 34 0 0 0.2 0.2 {}
T {VPB} 55 -46 0 1 0.2 0.2 {}
T {VNB} 55 -26 0 1 0.2 0.2 {}
T {@symname} -60 65 0 0 0.25 0.25 {}
T {@name} -60 -80 0 0 0.25 0.25 {}
