v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain cell: resistively loaded nmos pair} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 120 -200 0 0 {name=p2 lab=inn}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=vbn}
C {opin.sym} 360 -200 0 0 {name=p4 lab=outp}
C {opin.sym} 480 -200 0 0 {name=p5 lab=outn}
C {iopin.sym} 600 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 720 -200 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 mA a side, wide so that the next tail keeps 50 mV over vdsat at ss_hot} 140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=outn}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 200 0 0 {name=M2 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 390 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 170 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 330 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 370 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 370 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 400 0 0 {name=M3 l=0.5u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
T {18 tail units, 2.0 mA} 260 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 370 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 200 400 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 240 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 240 400 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=4e-6 l=2.49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {180 Ohm, 0.18 V drop, gain near 1.9, the cascoded tia takes the rest of the gain} 140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 100 30 0 1 {name=l14 lab=outn}
C {sg13g2_pr/rppd.sym} 350 0 0 0 {name=R2 w=4e-6 l=2.49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches R1} 390 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 350 30 0 1 {name=l16 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C3 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
T {band limit, 59 fF each way: with the drawn outputs' 50 fF it cuts the noise above 1 GHz and leaves 600 MHz at the 3 sigma trim codes} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 900 30 0 1 {name=l22 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1050 0 0 0 {name=C4 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
T {turned over against C3 so that both outputs see the same bottom plate} 1090 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 -30 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 1050 30 0 1 {name=l24 lab=outp}
