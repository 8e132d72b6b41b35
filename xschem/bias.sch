v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=iref}
C {ipin.sym} 360 -200 0 0 {name=p4 lab=en}
C {opin.sym} 480 -200 0 0 {name=p5 lab=vbn}
C {opin.sym} 600 -200 0 0 {name=p6 lab=vbi}
C {opin.sym} 720 -200 0 0 {name=p7 lab=vbp}
C {opin.sym} 840 -200 0 0 {name=p8 lab=vb}
C {opin.sym} 960 -200 0 0 {name=p9 lab=st}
C {opin.sym} 1080 -200 0 0 {name=p10 lab=stb}
T {enable buffer} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter, static} 190 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 90 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 40 60 0 0 {name=l2 lab=en}
C {lab_pin.sym} 80 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 220 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter, static} 190 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 190 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 40 220 0 0 {name=l6 lab=en}
C {lab_pin.sym} 80 250 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 80 220 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 380 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter, static} 190 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 410 0 1 {name=l9 lab=eni}
C {lab_pin.sym} 40 380 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 80 350 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 80 380 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 540 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter, static} 190 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 510 0 1 {name=l13 lab=eni}
C {lab_pin.sym} 40 540 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 80 570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 80 540 0 1 {name=l16 lab=vss}
T {reference input} 560 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 620 60 0 0 {name=R1 w=1u l=9.7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.13 V drop puts M6 drain near the tail's 0.25 V} 750 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=iref}
C {lab_pin.sym} 620 90 0 1 {name=l18 lab=irefd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drain side, a few mV} 750 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 190 0 1 {name=l19 lab=irefd}
C {lab_pin.sym} 600 220 0 0 {name=l20 lab=eni}
C {lab_pin.sym} 640 250 0 1 {name=l21 lab=irefs}
C {lab_pin.sym} 640 220 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 380 0 0 {name=M6 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail unit, takes iref} 750 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 350 0 1 {name=l23 lab=irefs}
C {lab_pin.sym} 600 380 0 0 {name=l24 lab=iref}
C {lab_pin.sym} 640 410 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 640 380 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 540 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {returns iref to vdd while off} 750 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 570 0 1 {name=l27 lab=iref}
C {lab_pin.sym} 600 540 0 0 {name=l28 lab=eni}
C {lab_pin.sym} 640 510 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 640 540 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 700 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass switch, gate load only} 750 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 670 0 1 {name=l31 lab=iref}
C {lab_pin.sym} 600 700 0 0 {name=l32 lab=eni}
C {lab_pin.sym} 640 730 0 1 {name=l33 lab=vbi}
C {lab_pin.sym} 640 700 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 860 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, gate load only} 750 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 830 0 1 {name=l35 lab=vbi}
C {lab_pin.sym} 600 860 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 640 890 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 640 860 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1020 0 0 {name=M10 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one finger of M6, 29 uA} 750 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 990 0 1 {name=l39 lab=nref}
C {lab_pin.sym} 600 1020 0 0 {name=l40 lab=iref}
C {lab_pin.sym} 640 1050 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 640 1020 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1180 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the mirror while off} 750 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1150 0 1 {name=l43 lab=vpi}
C {lab_pin.sym} 600 1180 0 0 {name=l44 lab=eni}
C {lab_pin.sym} 640 1210 0 1 {name=l45 lab=nref}
C {lab_pin.sym} 640 1180 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1340 0 0 {name=M12 l=2u w=25u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 1.2 uA a finger} 750 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1370 0 1 {name=l47 lab=vpi}
C {lab_pin.sym} 600 1340 0 0 {name=l48 lab=vpi}
C {lab_pin.sym} 640 1310 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 640 1340 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1500 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, gate load only} 750 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1530 0 1 {name=l51 lab=vpi}
C {lab_pin.sym} 600 1500 0 0 {name=l52 lab=eni}
C {lab_pin.sym} 640 1470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 640 1500 0 1 {name=l54 lab=vdd}
T {constant-gm core} 1120 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 60 0 0 {name=M14 l=0.13u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pairs' length and density, 22 uA/um, six times the outputs' current for matching} 1310 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 30 0 1 {name=l55 lab=vcn}
C {lab_pin.sym} 1160 60 0 0 {name=l56 lab=vcn}
C {lab_pin.sym} 1200 90 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1200 60 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 220 0 0 {name=M15 l=0.13u w=115.2u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 8} 1310 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 190 0 1 {name=l59 lab=vpd}
C {lab_pin.sym} 1160 220 0 0 {name=l60 lab=vcn}
C {lab_pin.sym} 1200 250 0 1 {name=l61 lab=ns}
C {lab_pin.sym} 1200 220 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 1180 380 0 0 {name=R2 w=6u l=9.95u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets gm, 3/4 of its conductance in rppd like the loads} 1310 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 350 0 1 {name=l63 lab=ns}
C {lab_pin.sym} 1180 410 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 540 0 0 {name=M16 l=2u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for output resistance} 1310 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 1 {name=l65 lab=vpg}
C {lab_pin.sym} 1160 540 0 0 {name=l66 lab=vpg}
C {lab_pin.sym} 1200 510 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1200 540 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 700 0 0 {name=M17 l=2u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M16} 1310 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 730 0 1 {name=l69 lab=vcn}
C {lab_pin.sym} 1160 700 0 0 {name=l70 lab=vpg}
C {lab_pin.sym} 1200 670 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1200 700 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 860 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, gate load only} 1310 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 830 0 1 {name=l73 lab=vcn}
C {lab_pin.sym} 1160 860 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 1200 890 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1200 860 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1020 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, gate load only} 1310 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1050 0 1 {name=l77 lab=vpg}
C {lab_pin.sym} 1160 1020 0 0 {name=l78 lab=eni}
C {lab_pin.sym} 1200 990 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1200 1020 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1180 0 0 {name=M44 l=1u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, holds M15's drain off the supply} 1310 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1150 0 1 {name=l201 lab=vpg}
C {lab_pin.sym} 1160 1180 0 0 {name=l202 lab=vcn}
C {lab_pin.sym} 1200 1210 0 1 {name=l203 lab=vpd}
C {lab_pin.sym} 1200 1180 0 1 {name=l204 lab=vss}
C {sg13g2_pr/rhigh.sym} 1180 1340 0 0 {name=R5 w=6u l=5.23u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {1/4 of R2's conductance, its negative TC raises the current toward hot} 1310 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1310 0 1 {name=l205 lab=ns}
C {lab_pin.sym} 1180 1370 0 1 {name=l206 lab=vss}
T {start-up} 1680 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 60 0 0 {name=M20 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four M12 fingers, 5 uA} 1870 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 90 0 1 {name=l81 lab=sx}
C {lab_pin.sym} 1720 60 0 0 {name=l82 lab=vpi}
C {lab_pin.sym} 1760 30 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1760 60 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 220 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/24 of M14, outweighs M20 above a third of the core current} 1870 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 190 0 1 {name=l85 lab=sx}
C {lab_pin.sym} 1720 220 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 1760 250 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1760 220 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 380 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, gate load only} 1870 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 350 0 1 {name=l89 lab=sx}
C {lab_pin.sym} 1720 380 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 1760 410 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1760 380 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 540 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick, off once the core runs} 1870 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 510 0 1 {name=l93 lab=vpg}
C {lab_pin.sym} 1720 540 0 0 {name=l94 lab=sx}
C {lab_pin.sym} 1760 570 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1760 540 0 1 {name=l96 lab=vss}
T {tail and replica outputs} 2240 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 60 0 0 {name=M24 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/6 of the core branch} 2430 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 90 0 1 {name=l97 lab=vbn}
C {lab_pin.sym} 2280 60 0 0 {name=l98 lab=vpg}
C {lab_pin.sym} 2320 30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2320 60 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 220 0 0 {name=M25 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit, drain at a gain cell's tail level} 2430 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 190 0 1 {name=l101 lab=nt}
C {lab_pin.sym} 2280 220 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 2320 250 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2320 220 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 380 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges the 1.5 pF line} 2430 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 350 0 1 {name=l105 lab=vbn}
C {lab_pin.sym} 2280 380 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 2320 410 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2320 380 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 540 0 0 {name=M27 l=0.5u w=8.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 uA at the replica's drain level} 2430 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 510 0 1 {name=l109 lab=vbp}
C {lab_pin.sym} 2280 540 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 2320 570 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2320 540 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 700 0 0 {name=M28 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {TIA pmos at 1/25} 2430 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 730 0 1 {name=l113 lab=vbp}
C {lab_pin.sym} 2280 700 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 2320 670 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2320 700 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 860 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, small} 2430 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 890 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 2280 860 0 0 {name=l118 lab=eni}
C {lab_pin.sym} 2320 830 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2320 860 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1020 0 0 {name=M45 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair replica, its source follows vc as a pair's tail follows its inputs} 2430 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 990 0 1 {name=l207 lab=vbn}
C {lab_pin.sym} 2280 1020 0 0 {name=l208 lab=vc}
C {lab_pin.sym} 2320 1050 0 1 {name=l209 lab=nt}
C {lab_pin.sym} 2320 1020 0 1 {name=l210 lab=vss}
C {sg13g2_pr/rppd.sym} 2300 1180 0 0 {name=R4 w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load drop of the stage ahead, about 0.2 V} 2430 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 1150 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2300 1210 0 1 {name=l212 lab=vc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1340 0 0 {name=M46 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/6 of M14} 2430 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1310 0 1 {name=l213 lab=vc}
C {lab_pin.sym} 2280 1340 0 0 {name=l214 lab=vcn}
C {lab_pin.sym} 2320 1370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2320 1340 0 1 {name=l216 lab=vss}
T {splitter reference} 2800 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 60 0 0 {name=M30 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/6 of the core branch} 2990 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 90 0 1 {name=l121 lab=vb}
C {lab_pin.sym} 2840 60 0 0 {name=l122 lab=vpg}
C {lab_pin.sym} 2880 30 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2880 60 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/rppd.sym} 2860 220 0 0 {name=R3 w=1u l=18.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V less the narrow-width shift of M31} 2990 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 190 0 1 {name=l125 lab=vb}
C {lab_pin.sym} 2860 250 0 1 {name=l126 lab=vbd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 380 0 0 {name=M31 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {density of w=10u at 400 uA} 2990 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 350 0 1 {name=l127 lab=vbd}
C {lab_pin.sym} 2840 380 0 0 {name=l128 lab=vbd}
C {lab_pin.sym} 2880 410 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2880 380 0 1 {name=l130 lab=vss}
T {window timer} 3360 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 60 0 0 {name=M32 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two M12 fingers in series, 0.6 uA} 3550 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 90 0 1 {name=l131 lab=vtm}
C {lab_pin.sym} 3400 60 0 0 {name=l132 lab=vpi}
C {lab_pin.sym} 3440 30 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3440 60 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 220 0 0 {name=M33 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two M12 fingers in series, 0.6 uA} 3550 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 250 0 1 {name=l135 lab=vt}
C {lab_pin.sym} 3400 220 0 0 {name=l136 lab=vpi}
C {lab_pin.sym} 3440 190 0 1 {name=l137 lab=vtm}
C {lab_pin.sym} 3440 220 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3420 380 0 0 {name=C1 w=35u l=35u model=cap_cmim spiceprefix=X m=1}
T {1.5 us to the inverter threshold} 3550 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 350 0 1 {name=l139 lab=vt}
C {lab_pin.sym} 3420 410 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 540 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset while off} 3550 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 510 0 1 {name=l141 lab=vt}
C {lab_pin.sym} 3400 540 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 3440 570 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3440 540 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 700 0 0 {name=M35 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {snaps vt high, weaker than M34} 3550 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 730 0 1 {name=l145 lab=vt}
C {lab_pin.sym} 3400 700 0 0 {name=l146 lab=ta}
C {lab_pin.sym} 3440 670 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 3440 700 0 1 {name=l148 lab=vdd}
T {window inverters} 3920 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 60 0 0 {name=M36 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L limits crowbar current} 4110 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 90 0 1 {name=l149 lab=ta}
C {lab_pin.sym} 3960 60 0 0 {name=l150 lab=vt}
C {lab_pin.sym} 4000 30 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 4000 60 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 220 0 0 {name=M37 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L limits crowbar current} 4110 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 190 0 1 {name=l153 lab=ta}
C {lab_pin.sym} 3960 220 0 0 {name=l154 lab=vt}
C {lab_pin.sym} 4000 250 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 4000 220 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 380 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 4110 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 410 0 1 {name=l157 lab=tb}
C {lab_pin.sym} 3960 380 0 0 {name=l158 lab=ta}
C {lab_pin.sym} 4000 350 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 4000 380 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 540 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} 4110 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 510 0 1 {name=l161 lab=tb}
C {lab_pin.sym} 3960 540 0 0 {name=l162 lab=ta}
C {lab_pin.sym} 4000 570 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 4000 540 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 700 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives switch gates} 4110 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 730 0 1 {name=l165 lab=st}
C {lab_pin.sym} 3960 700 0 0 {name=l166 lab=tb}
C {lab_pin.sym} 4000 670 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 4000 700 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 860 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives switch gates} 4110 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 830 0 1 {name=l169 lab=st}
C {lab_pin.sym} 3960 860 0 0 {name=l170 lab=tb}
C {lab_pin.sym} 4000 890 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 4000 860 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 1020 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives switch gates} 4110 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 1050 0 1 {name=l173 lab=stb}
C {lab_pin.sym} 3960 1020 0 0 {name=l174 lab=st}
C {lab_pin.sym} 4000 990 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 4000 1020 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 1180 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives switch gates} 4110 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 1150 0 1 {name=l177 lab=stb}
C {lab_pin.sym} 3960 1180 0 0 {name=l178 lab=st}
C {lab_pin.sym} 4000 1210 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 4000 1180 0 1 {name=l180 lab=vss}
