v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=inout}
L 7 -80 -40 -60 -40 {}
T {in} -55 -46 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=inout}
L 7 80 -40 60 -40 {}
T {out} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim3 dir=in}
L 7 -80 -20 -60 -20 {}
T {trim3} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim2 dir=in}
L 7 -80 0 -60 0 {}
T {trim2} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim1 dir=in}
L 7 -80 20 -60 20 {}
T {trim1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim0 dir=in}
L 7 -80 40 -60 40 {}
T {trim0} -55 34 0 0 0.2 0.2 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
L 7 -20 -80 -20 -60 {}
T {vdd} -16 -58 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
L 7 -20 80 -20 60 {}
T {vss} -16 46 0 0 0.2 0.2 {}
T {@symname} -52 -8 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
