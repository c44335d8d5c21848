v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {============================================================
bias.sym    Symbol of the bias leaf
============================================================} -80 -110 0 0 0.3 0.3 {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=iout0 dir=out}
L 4 80 0 100 0 {}
T {iout0} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=iout1 dir=out}
L 4 80 20 100 20 {}
T {iout1} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=iout2 dir=out}
L 4 80 40 100 40 {}
T {iout2} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=iout3 dir=out}
L 4 80 60 100 60 {}
T {iout3} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=icp dir=out}
L 4 80 80 100 80 {}
T {icp} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vmid dir=out}
L 4 80 100 100 100 {}
T {vmid} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
L 4 80 120 100 120 {}
T {vdd} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 4 80 140 100 140 {}
T {vss} 75 134 0 1 0.15 0.15 {}
T {@symname} -40 165 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
