v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_wdrv_tap.sym  Symbol of the driver row tap filler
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
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 -60 0 -40 0 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=WE dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=VDD dir=inout}
B 5 57.5 7.5 62.5 12.5 {name=VSS dir=inout}
T {WE} -35 -6 0 0 0.2 0.2 {}
T {VDD} 35 -16 0 1 0.2 0.2 {}
T {VSS} 35 4 0 1 0.2 0.2 {}
T {@symname} -40 35 0 0 0.25 0.25 {}
T {@name} -40 -50 0 0 0.25 0.25 {}
