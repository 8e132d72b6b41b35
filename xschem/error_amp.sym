v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 100 -60 100 -60 -10 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=in}
T {inp} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
T {inn} -55 24 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=eo dir=out}
T {eo} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=ed dir=out}
T {ed} 55 24 0 1 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vbi dir=in}
T {vbi} -55 44 0 0 0.2 0.2 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vdd dir=inout}
T {vdd} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
T {vss} 55 64 0 1 0.2 0.2 {}
T {@symname} -50 105 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
