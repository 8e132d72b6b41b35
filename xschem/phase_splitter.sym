v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vtia dir=in}
L 7 -100 -30 -80 -30 {}
T {vtia} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vb dir=in}
L 7 -100 -10 -80 -10 {}
T {vb} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=stb dir=in}
L 7 -100 10 -80 10 {}
T {stb} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbn dir=in}
L 7 -100 30 -80 30 {}
T {vbn} -75 24 0 0 0.2 0.2 {}
B 5 -42.5 67.5 -37.5 72.5 {name=cp dir=in}
L 7 -40 70 -40 50 {}
T {cp} -36 36 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=cn dir=in}
L 7 0 70 0 50 {}
T {cn} 4 36 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=out}
L 7 100 -30 80 -30 {}
T {outp} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=outn dir=out}
L 7 100 -10 80 -10 {}
T {outn} 75 -16 0 1 0.2 0.2 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
L 7 -40 -70 -40 -50 {}
T {vdd} -36 -48 0 0 0.2 0.2 {}
B 5 37.5 67.5 42.5 72.5 {name=vss dir=inout}
L 7 40 70 40 50 {}
T {vss} 44 36 0 0 0.2 0.2 {}
T {@symname} -72 -8 0 0 0.25 0.25 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
