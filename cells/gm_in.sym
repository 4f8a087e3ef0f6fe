v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 150 60 150 {}
L 4 -60 -10 -60 150 {}
L 4 60 -10 60 150 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 7 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 7 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=inp dir=inout}
L 7 -80 50 -60 50 {}
T {inp} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=inn dir=inout}
L 7 -80 70 -60 70 {}
T {inn} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=outp dir=inout}
L 7 -80 90 -60 90 {}
T {outp} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=outn dir=inout}
L 7 -80 110 -60 110 {}
T {outn} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=ibias dir=inout}
L 7 -80 130 -60 130 {}
T {ibias} -55 124 0 0 0.15 0.15 {}
T {@symname} -55 160 0 0 0.2 0.2 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
