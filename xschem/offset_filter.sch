v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_outp lab=outp}
C {ipin.sym} -400 -360 0 0 {name=p_outn lab=outn}
C {opin.sym} -400 -320 0 0 {name=p_fp lab=fp}
C {opin.sym} -400 -280 0 0 {name=p_fn lab=fn}
C {ipin.sym} -400 -240 0 0 {name=p_st lab=st}
C {ipin.sym} -400 -200 0 0 {name=p_stb lab=stb}
C {iopin.sym} -400 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=75u b=3 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=fp}
T {about 1 Mohm, 8 kHz with the two 5 pF, so the loop settles within 20 us after enable at the crossings with its loop gain of 12 to 31} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R2 w=0.5u l=75u b=3 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 0 330 0 1 {name=l4 lab=fn}
T {same as R1} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C1 w=57.7u l=57.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l5 lab=fp}
C {lab_pin.sym} 700 30 0 1 {name=l6 lab=fn}
T {5 pF} 760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C2 w=57.7u l=57.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l7 lab=fn}
C {lab_pin.sym} 700 330 0 1 {name=l8 lab=fp}
T {turned over against C1 so that fp and fn see the same bottom plate} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -820 0 0 0 {name=l10 lab=stb}
C {lab_pin.sym} -780 30 0 1 {name=l11 lab=fp}
C {lab_pin.sym} -780 0 0 1 {name=l12 lab=vdd}
T {start-up switch, about 2 kohm at 1 V} -740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 300 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 270 0 1 {name=l13 lab=outn}
C {lab_pin.sym} -820 300 0 0 {name=l14 lab=stb}
C {lab_pin.sym} -780 330 0 1 {name=l15 lab=fn}
C {lab_pin.sym} -780 300 0 1 {name=l16 lab=vdd}
T {same as M1} -740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1580 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -1620 0 0 0 {name=l18 lab=st}
C {lab_pin.sym} -1580 30 0 1 {name=l19 lab=fp}
C {lab_pin.sym} -1580 0 0 1 {name=l20 lab=vss}
T {barely on at 1 V, same size as M1 so that its gate edge cancels the feedthrough of M1} -1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 300 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1580 270 0 1 {name=l21 lab=outn}
C {lab_pin.sym} -1620 300 0 0 {name=l22 lab=st}
C {lab_pin.sym} -1580 330 0 1 {name=l23 lab=fn}
C {lab_pin.sym} -1580 300 0 1 {name=l24 lab=vss}
T {same as M3} -1540 250 0 0 0.2 0.2 {}
