v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -320 0 0 {name=p_eo lab=eo}
C {opin.sym} -400 -280 0 0 {name=p_ed lab=ed}
C {ipin.sym} -400 -240 0 0 {name=p_vbi lab=vbi}
C {iopin.sym} -400 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.7u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=md}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=md}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {mirror load, wide so that ed stays above 0.65 V at ss, same l as the correction pair} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M4 l=0.7u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l6 lab=md}
C {lab_pin.sym} 820 -170 0 1 {name=l7 lab=mo}
C {lab_pin.sym} 820 -200 0 1 {name=l8 lab=vdd}
T {same as M3} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=md}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {48 um2 for offset and flicker; wider pairs sit higher on the tail and starve their vds at the outputs' 0.95 V common mode} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=mo}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
T {same as M1} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5a l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vbi}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {vbi unit device, 50 uA} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M5b l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=vbi}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=vss}
T {second unit, 100 uA in all} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=R1 w=0.5u l=37u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l29 lab=mo}
C {lab_pin.sym} 1200 -170 0 1 {name=l30 lab=eo}
T {output low-pass near 1 MHz: the loop needs the mirror only up to its crossover} 1260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=R2 w=0.5u l=37u b=0 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l31 lab=md}
C {lab_pin.sym} 1200 230 0 1 {name=l32 lab=ed}
T {same as R1} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=C3 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1400 -170 0 1 {name=l34 lab=eo}
T {1 pF to vdd, the correction gates' own reference} 1460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C4 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1400 230 0 1 {name=l36 lab=ed}
T {same as C3} 1460 150 0 0 0.2 0.2 {}
