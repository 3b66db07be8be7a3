v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_guard.sym  Symbol of the substrate guard ring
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
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
T {VSS} 35 -4 0 1 0.2 0.2 {}
T {@symname} -40 25 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
