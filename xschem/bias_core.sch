v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=iref}
C {ipin.sym} 360 -200 0 0 {name=p4 lab=en_a}
C {ipin.sym} 480 -200 0 0 {name=p5 lab=en_b}
C {opin.sym} 600 -200 0 0 {name=p6 lab=ibn_a}
C {opin.sym} 720 -200 0 0 {name=p7 lab=ibv_a}
C {opin.sym} 840 -200 0 0 {name=p8 lab=ibc_a}
C {opin.sym} 960 -200 0 0 {name=p9 lab=ibi_a}
C {opin.sym} 1080 -200 0 0 {name=p10 lab=ibn_b}
C {opin.sym} 1200 -200 0 0 {name=p11 lab=ibv_b}
C {opin.sym} 1320 -200 0 0 {name=p12 lab=ibc_b}
C {opin.sym} 1440 -200 0 0 {name=p13 lab=ibi_b}
T {enable or} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static nor of en_a and en_b, no glitch} 190 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 90 0 1 {name=l1 lab=enx}
C {lab_pin.sym} 40 60 0 0 {name=l2 lab=en_a}
C {lab_pin.sym} 80 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 220 0 0 {name=M1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pmos, twice an inverter's width} 190 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 250 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 40 220 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 80 190 0 1 {name=l7 lab=enx}
C {lab_pin.sym} 80 220 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 380 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor pull-down} 190 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 350 0 1 {name=l9 lab=enb}
C {lab_pin.sym} 40 380 0 0 {name=l10 lab=en_a}
C {lab_pin.sym} 80 410 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 80 380 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 540 0 0 {name=M2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor pull-down} 190 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 510 0 1 {name=l13 lab=enb}
C {lab_pin.sym} 40 540 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 80 570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 80 540 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 700 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter, static} 190 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 730 0 1 {name=l17 lab=eni}
C {lab_pin.sym} 40 700 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 80 670 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 80 700 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 860 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter, static} 190 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 830 0 1 {name=l21 lab=eni}
C {lab_pin.sym} 40 860 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 80 890 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 80 860 0 1 {name=l24 lab=vss}
T {reference input} 560 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 620 60 0 0 {name=R1 w=1u l=9.7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {as in the single receiver's bias cell} 750 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 620 90 0 1 {name=l26 lab=irefd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drain side switch} 750 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 190 0 1 {name=l27 lab=irefd}
C {lab_pin.sym} 600 220 0 0 {name=l28 lab=eni}
C {lab_pin.sym} 640 250 0 1 {name=l29 lab=irefs}
C {lab_pin.sym} 640 220 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 380 0 0 {name=M6 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode of 50 uA} 750 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 350 0 1 {name=l31 lab=irefs}
C {lab_pin.sym} 600 380 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 640 410 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 640 380 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 540 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the pin high while off} 750 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 570 0 1 {name=l35 lab=iref}
C {lab_pin.sym} 600 540 0 0 {name=l36 lab=eni}
C {lab_pin.sym} 640 510 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 640 540 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 700 0 0 {name=M10 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M6, 25 uA into M12} 750 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 670 0 1 {name=l39 lab=nref}
C {lab_pin.sym} 600 700 0 0 {name=l40 lab=iref}
C {lab_pin.sym} 640 730 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 640 700 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 860 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the mirror while off} 750 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 830 0 1 {name=l43 lab=vpi}
C {lab_pin.sym} 600 860 0 0 {name=l44 lab=eni}
C {lab_pin.sym} 640 890 0 1 {name=l45 lab=nref}
C {lab_pin.sym} 640 860 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1020 0 0 {name=M12 l=2u w=25u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long diode at 1 uA/um, gate of start-up and iref copies} 750 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1050 0 1 {name=l47 lab=vpi}
C {lab_pin.sym} 600 1020 0 0 {name=l48 lab=vpi}
C {lab_pin.sym} 640 990 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 640 1020 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1180 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off clamp} 750 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 1210 0 1 {name=l51 lab=vpi}
C {lab_pin.sym} 600 1180 0 0 {name=l52 lab=eni}
C {lab_pin.sym} 640 1150 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 640 1180 0 1 {name=l54 lab=vdd}
T {constant-gm core} 1120 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 60 0 0 {name=M14 l=0.13u w=14.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode at 22 uA/um, the pairs' length} 1310 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 30 0 1 {name=l55 lab=vcn}
C {lab_pin.sym} 1160 60 0 0 {name=l56 lab=vcn}
C {lab_pin.sym} 1200 90 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1200 60 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 220 0 0 {name=M15 l=0.13u w=115.2u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
T {eight times M14} 1310 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 190 0 1 {name=l59 lab=vpd}
C {lab_pin.sym} 1160 220 0 0 {name=l60 lab=vcn}
C {lab_pin.sym} 1200 250 0 1 {name=l61 lab=ns}
C {lab_pin.sym} 1200 220 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 1180 380 0 0 {name=R2 w=6u l=9.95u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets gm with R5} 1310 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 350 0 1 {name=l63 lab=ns}
C {lab_pin.sym} 1180 410 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rhigh.sym} 1180 540 0 0 {name=R5 w=6u l=5.23u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {a quarter of the conductance, negative tc holds gm R} 1310 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 510 0 1 {name=l65 lab=ns}
C {lab_pin.sym} 1180 570 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 700 0 0 {name=M16 l=2u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long pmos mirror, 325 uA a branch at tt} 1310 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 730 0 1 {name=l67 lab=vpg}
C {lab_pin.sym} 1160 700 0 0 {name=l68 lab=vpg}
C {lab_pin.sym} 1200 670 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1200 700 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 860 0 0 {name=M17 l=2u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M16} 1310 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 890 0 1 {name=l71 lab=vcn}
C {lab_pin.sym} 1160 860 0 0 {name=l72 lab=vpg}
C {lab_pin.sym} 1200 830 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1200 860 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1020 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off clamp} 1310 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 990 0 1 {name=l75 lab=vcn}
C {lab_pin.sym} 1160 1020 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 1200 1050 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1200 1020 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1180 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off clamp} 1310 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1210 0 1 {name=l79 lab=vpg}
C {lab_pin.sym} 1160 1180 0 0 {name=l80 lab=eni}
C {lab_pin.sym} 1200 1150 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1200 1180 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1340 0 0 {name=M44 l=1u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, M15's drain near 0.13 V} 1310 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1310 0 1 {name=l83 lab=vpg}
C {lab_pin.sym} 1160 1340 0 0 {name=l84 lab=vcn}
C {lab_pin.sym} 1200 1370 0 1 {name=l85 lab=vpd}
C {lab_pin.sym} 1200 1340 0 1 {name=l86 lab=vss}
T {start-up} 1680 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 60 0 0 {name=M20 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls sx high until the core conducts} 1870 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 90 0 1 {name=l87 lab=sx}
C {lab_pin.sym} 1720 60 0 0 {name=l88 lab=vpi}
C {lab_pin.sym} 1760 30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1760 60 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 220 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes sx low once the core runs} 1870 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 190 0 1 {name=l91 lab=sx}
C {lab_pin.sym} 1720 220 0 0 {name=l92 lab=vcn}
C {lab_pin.sym} 1760 250 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1760 220 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 380 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off clamp} 1870 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 350 0 1 {name=l95 lab=sx}
C {lab_pin.sym} 1720 380 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 1760 410 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1760 380 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 540 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kicks vpg down meanwhile} 1870 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 510 0 1 {name=l99 lab=vpg}
C {lab_pin.sym} 1720 540 0 0 {name=l100 lab=sx}
C {lab_pin.sym} 1760 570 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1760 540 0 1 {name=l102 lab=vss}
T {lane a currents} 2240 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 60 0 0 {name=M24 l=2u w=320u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail reference, 4/3 of M16, 432 uA at tt} 2430 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 90 0 1 {name=l103 lab=ibn_a}
C {lab_pin.sym} 2280 60 0 0 {name=l104 lab=vpg}
C {lab_pin.sym} 2320 30 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2320 60 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 220 0 0 {name=M25 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {splitter reference, 54 uA} 2430 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 250 0 1 {name=l107 lab=ibv_a}
C {lab_pin.sym} 2280 220 0 0 {name=l108 lab=vpg}
C {lab_pin.sym} 2320 190 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2320 220 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 380 0 0 {name=M26 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vc sink, 1/6 of M14, 54 uA} 2430 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 350 0 1 {name=l111 lab=ibc_a}
C {lab_pin.sym} 2280 380 0 0 {name=l112 lab=vcn}
C {lab_pin.sym} 2320 410 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2320 380 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 540 0 0 {name=M27 l=2u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {iref copy, twice M12, 50 uA} 2430 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 570 0 1 {name=l115 lab=ibi_a}
C {lab_pin.sym} 2280 540 0 0 {name=l116 lab=vpi}
C {lab_pin.sym} 2320 510 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2320 540 0 1 {name=l118 lab=vdd}
T {lane b currents} 2800 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 60 0 0 {name=M28 l=2u w=320u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail reference, 4/3 of M16, 432 uA at tt} 2990 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 90 0 1 {name=l119 lab=ibn_b}
C {lab_pin.sym} 2840 60 0 0 {name=l120 lab=vpg}
C {lab_pin.sym} 2880 30 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2880 60 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 220 0 0 {name=M29 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {splitter reference, 54 uA} 2990 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 250 0 1 {name=l123 lab=ibv_b}
C {lab_pin.sym} 2840 220 0 0 {name=l124 lab=vpg}
C {lab_pin.sym} 2880 190 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2880 220 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 380 0 0 {name=M30 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vc sink, 1/6 of M14, 54 uA} 2990 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 350 0 1 {name=l127 lab=ibc_b}
C {lab_pin.sym} 2840 380 0 0 {name=l128 lab=vcn}
C {lab_pin.sym} 2880 410 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2880 380 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 540 0 0 {name=M31 l=2u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {iref copy, twice M12, 50 uA} 2990 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 570 0 1 {name=l131 lab=ibi_b}
C {lab_pin.sym} 2840 540 0 0 {name=l132 lab=vpi}
C {lab_pin.sym} 2880 510 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2880 540 0 1 {name=l134 lab=vdd}
