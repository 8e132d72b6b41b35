v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} 4 -98 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 120 0 100 {}
T {vss} 4 84 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=in}
L 7 -100 -40 -80 -40 {}
T {iref} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en_a dir=in}
L 7 -100 0 -80 0 {}
T {en_a} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en_b dir=in}
L 7 -100 40 -80 40 {}
T {en_b} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=ibn_a dir=out}
L 7 100 -70 80 -70 {}
T {ibn_a} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ibv_a dir=out}
L 7 100 -50 80 -50 {}
T {ibv_a} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ibc_a dir=out}
L 7 100 -30 80 -30 {}
T {ibc_a} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ibi_a dir=out}
L 7 100 -10 80 -10 {}
T {ibi_a} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=ibn_b dir=out}
L 7 100 10 80 10 {}
T {ibn_b} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=ibv_b dir=out}
L 7 100 30 80 30 {}
T {ibv_b} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=ibc_b dir=out}
L 7 100 50 80 50 {}
T {ibc_b} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=ibi_b dir=out}
L 7 100 70 80 70 {}
T {ibi_b} 75 64 0 1 0.2 0.2 {}
T {@symname} -30 -8 0 0 0.25 0.25 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
