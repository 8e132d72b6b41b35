v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim unit: one rppd segment switched at the output end} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=in}
C {opin.sym} 120 -200 0 0 {name=p2 lab=out}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=sel}
C {ipin.sym} 360 -200 0 0 {name=p4 lab=selb}
C {iopin.sym} 480 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=47.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {24.7 kOhm, one LSB of conductance, so that a typical part trims near code 8} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {barely on at 0.65 V, the pmos carries ss_cold} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=sel}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5% of the unit at ss_cold, 2% at tt} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 180 200 0 0 {name=l8 lab=selb}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=out}
C {lab_pin.sym} 220 200 0 1 {name=l10 lab=vdd}
