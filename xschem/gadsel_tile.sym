v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_tile.sym  Symbol of the tiling proof cell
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
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 80 -160 100 -160 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=WL0 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=WL1 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=WL2 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=WL3 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WWL0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WWL1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WWL2 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WWL3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RWL0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=RWL1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=RWL2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=RWL3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=D0 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=D1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=D2 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=WE dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=PCHB dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=RBL0 dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=RBL1 dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=RBL2 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=VDD dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=VSS dir=inout}
T {WL0} -75 -164 0 0 0.2 0.2 {}
T {WL1} -75 -144 0 0 0.2 0.2 {}
T {WL2} -75 -124 0 0 0.2 0.2 {}
T {WL3} -75 -104 0 0 0.2 0.2 {}
T {WWL0} -75 -84 0 0 0.2 0.2 {}
T {WWL1} -75 -64 0 0 0.2 0.2 {}
T {WWL2} -75 -44 0 0 0.2 0.2 {}
T {WWL3} -75 -24 0 0 0.2 0.2 {}
T {RWL0} -75 -4 0 0 0.2 0.2 {}
T {RWL1} -75 16 0 0 0.2 0.2 {}
T {RWL2} -75 36 0 0 0.2 0.2 {}
T {RWL3} -75 56 0 0 0.2 0.2 {}
T {D0} -75 76 0 0 0.2 0.2 {}
T {D1} -75 96 0 0 0.2 0.2 {}
T {D2} -75 116 0 0 0.2 0.2 {}
T {WE} -75 136 0 0 0.2 0.2 {}
T {PCHB} -75 156 0 0 0.2 0.2 {}
T {RBL0} 75 -164 0 1 0.2 0.2 {}
T {RBL1} 75 -144 0 1 0.2 0.2 {}
T {RBL2} 75 -124 0 1 0.2 0.2 {}
T {VDD} 75 -104 0 1 0.2 0.2 {}
T {VSS} 75 -84 0 1 0.2 0.2 {}
T {@symname} -80 185 0 0 0.25 0.25 {}
T {@name} -80 -200 0 0 0.25 0.25 {}
