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
cp.sym    Symbol of the charge pump
=============================================================} -80 -120 0 0 0.2 0.2 {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
L 4 -100 0 -80 0 {}
T {up} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=upb dir=in}
L 4 -100 20 -80 20 {}
T {upb} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dn dir=in}
L 4 -100 40 -80 40 {}
T {dn} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dnb dir=in}
L 4 -100 60 -80 60 {}
T {dnb} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=hold dir=in}
L 4 -100 80 -80 80 {}
T {hold} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=en dir=in}
L 4 -100 100 -80 100 {}
T {en} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=icp dir=in}
L 4 -100 120 -80 120 {}
T {icp} -75 114 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=idle dir=inout}
L 4 80 0 100 0 {}
T {idle} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vmid dir=in}
L 4 -100 140 -80 140 {}
T {vmid} -75 134 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vctrl dir=inout}
L 4 80 20 100 20 {}
T {vctrl} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.15 0.15 {}
T {@symname} -40 165 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
