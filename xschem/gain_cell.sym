v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
L 7 -80 -20 -60 -20 {}
T {inp} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
L 7 -80 0 -60 0 {}
T {inn} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbn dir=in}
L 7 -80 20 -60 20 {}
T {vbn} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
L 7 80 -20 60 -20 {}
T {outp} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out}
L 7 80 0 60 0 {}
T {outn} 55 -6 0 1 0.2 0.2 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 7 -20 -60 -20 -40 {}
T {vdd} -16 -38 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
L 7 -20 60 -20 40 {}
T {vss} -16 26 0 0 0.2 0.2 {}
T {@symname} -52 -8 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
