v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} 4 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 100 0 80 {}
T {vss} 4 64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
L 7 -100 -40 -80 -40 {}
T {en} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibn dir=in}
L 7 -100 -20 -80 -20 {}
T {ibn} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibv dir=in}
L 7 -100 0 -80 0 {}
T {ibv} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibc dir=in}
L 7 -100 20 -80 20 {}
T {ibc} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibi dir=in}
L 7 -100 40 -80 40 {}
T {ibi} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vbn dir=out}
L 7 100 -50 80 -50 {}
T {vbn} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbi dir=out}
L 7 100 -30 80 -30 {}
T {vbi} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vbp dir=out}
L 7 100 -10 80 -10 {}
T {vbp} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vb dir=out}
L 7 100 10 80 10 {}
T {vb} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=st dir=out}
L 7 100 30 80 30 {}
T {st} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=stb dir=out}
L 7 100 50 80 50 {}
T {stb} 75 44 0 1 0.2 0.2 {}
T {@symname} -30 -8 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
