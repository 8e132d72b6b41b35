v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase splitter: vtia against its own RC-filtered reference} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=vtia}
C {ipin.sym} 120 -200 0 0 {name=p2 lab=vb}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=stb}
C {ipin.sym} 360 -200 0 0 {name=p4 lab=vbn}
C {ipin.sym} 480 -200 0 0 {name=p5 lab=cp}
C {ipin.sym} 600 -200 0 0 {name=p6 lab=cn}
C {opin.sym} 720 -200 0 0 {name=p7 lab=outp}
C {opin.sym} 840 -200 0 0 {name=p8 lab=outn}
C {iopin.sym} 960 -200 0 0 {name=p9 lab=vdd}
C {iopin.sym} 1080 -200 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {C_c 2 pF, 1/40 of it is lost to the pair's gate} -360 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -30 0 1 {name=l1 lab=vtia}
C {lab_pin.sym} -400 30 0 1 {name=l2 lab=gp}
C {sg13g2_pr/rhigh.sym} -250 0 0 0 {name=R1 w=0.5e-6 l=368e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R_b 1.2 MOhm, coupling corner near 70 kHz} -210 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -250 -30 0 1 {name=l3 lab=vb}
C {lab_pin.sym} -250 30 0 1 {name=l4 lab=gp}
C {sg13g2_pr/rhigh.sym} -250 300 0 0 {name=R2 w=0.5e-6 l=368e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R_ref, same as R_b} -210 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -250 270 0 1 {name=l5 lab=vb}
C {lab_pin.sym} -250 330 0 1 {name=l6 lab=gn}
C {sg13g2_pr/cap_cmim.sym} -400 300 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {C_ref 2 pF, kT/C with R_ref} -360 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 270 0 1 {name=l7 lab=gn}
C {lab_pin.sym} -400 330 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up switch across R_b} -610 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -630 -30 0 1 {name=l9 lab=vb}
C {lab_pin.sym} -670 0 0 0 {name=l10 lab=stb}
C {lab_pin.sym} -630 30 0 1 {name=l11 lab=gp}
C {lab_pin.sym} -630 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up switch across R_ref} -610 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -630 270 0 1 {name=l13 lab=vb}
C {lab_pin.sym} -670 300 0 0 {name=l14 lab=stb}
C {lab_pin.sym} -630 330 0 1 {name=l15 lab=gn}
C {lab_pin.sym} -630 300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.85 mA at gm/ID near 10} 140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 120 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 120 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 200 0 0 {name=M2 l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 390 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 170 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 330 200 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 370 230 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 370 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 400 0 0 {name=M3 l=0.5u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 tail units, 1.7 mA} 260 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 370 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 200 400 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 240 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 240 400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R3 w=4e-6 l=4.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {277 Ohm, 0.24 V drop, gain near 2} 140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 100 30 0 1 {name=l30 lab=outp}
C {sg13g2_pr/rppd.sym} 350 0 0 0 {name=R4 w=4e-6 l=4.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches R3} 390 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 350 30 0 1 {name=l32 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.7u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {offset correction, twice the error amplifier load, 100 uA for the correction range} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=cp}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=M8 l=0.7u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M7} 890 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 870 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 830 0 0 0 {name=l38 lab=cn}
C {lab_pin.sym} 870 30 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 870 0 0 1 {name=l40 lab=vdd}
