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
vco_core.sym    Symbol of the LC oscillator core
=============================================================} -200 -160 0 0 0.3 0.3 {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 97.5 -2.5 102.5 2.5 {name=la dir=inout}
L 4 80 0 100 0 {}
T {la} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=lb dir=inout}
L 4 80 20 100 20 {}
T {lb} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vctrl dir=in}
L 4 -100 0 -80 0 {}
T {vctrl} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=band3 dir=in}
L 4 -100 20 -80 20 {}
T {band3} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=band2 dir=in}
L 4 -100 40 -80 40 {}
T {band2} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=band1 dir=in}
L 4 -100 60 -80 60 {}
T {band1} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=band0 dir=in}
L 4 -100 80 -80 80 {}
T {band0} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=itail dir=in}
L 4 -100 100 -80 100 {}
T {itail} -75 94 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.15 0.15 {}
T {@symname} -40 125 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
