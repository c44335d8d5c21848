v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {=============================================================
loop_filter.sym    Symbol of the loop filter
=============================================================} -80 -120 0 0 0.2 0.2 {}
L 4 -80 -20 80 -20 {}
L 4 -80 40 80 40 {}
L 4 -80 -20 -80 40 {}
L 4 80 -20 80 40 {}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=inout}
L 4 80 0 100 0 {}
T {vctrl} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 14 0 1 0.15 0.15 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
