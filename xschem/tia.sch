v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedforward inverter tia: M1 and M3 on the input, M2 through C_p, M2 cascoded by M4} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=in}
C {opin.sym} 120 -200 0 0 {name=p2 lab=out}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=vbp}
C {iopin.sym} 360 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} 480 -200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 mA from the replica at 1:25, fingers of 5u} 140 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=d2}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M1 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short channel keeps the input under 0.35 pF} 140 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 130 0 1 {name=l5 lab=out}
C {lab_pin.sym} 80 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M3 l=0.18u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedforward nmos at l=0.18u, takes half of the current of M2} 440 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 1 {name=l9 lab=out}
C {lab_pin.sym} 380 160 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 190 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=C1 model=cap_cmim w=31e-6 l=31e-6 m=1 spiceprefix=X}
T {C_p 1.44 pF, 6x the gate of M2, bottom plate on g2} -280 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} -100 30 0 0 {name=l14 lab=g2}
C {sg13g2_pr/rhigh.sym} -250 0 0 0 {name=R1 w=0.5e-6 l=74e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {240 kOhm, corner with C_p near 0.4 MHz} -430 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -250 -30 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} -250 30 0 0 {name=l16 lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M4 l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode: keeps the gate-drain overlap of M2 off the output, so RF sees less feedback capacitance} 740 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=d2}
C {lab_pin.sym} 720 0 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=vbc}
C {sg13g2_pr/rhigh.sym} -600 0 0 0 {name=R2 w=0.5e-6 l=111e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {vbc at 0.4 of vbp, so M2 and M4 keep alike margins over vdsat at 1.14 V} -780 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 -30 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} -600 30 0 0 {name=l22 lab=vbc}
C {sg13g2_pr/rhigh.sym} -800 0 0 0 {name=R3 w=0.5e-6 l=74e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {74 um of the same rhigh} -980 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -800 -30 0 0 {name=l23 lab=vbc}
C {lab_pin.sym} -800 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1000 0 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {2.4 pF to vdd: the divider's noise reaches the output through the cascode below 0.3 MHz only} -1280 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 -30 0 0 {name=l25 lab=vbc}
C {lab_pin.sym} -1000 30 0 0 {name=l26 lab=vdd}
