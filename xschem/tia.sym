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
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
L 7 -80 -20 -60 -20 {}
T {in} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
L 7 60 -20 80 -20 {}
T {out} 55 -26 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=in}
L 7 -80 20 -60 20 {}
T {vbp} -55 14 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 7 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
T {vss} 5 26 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
