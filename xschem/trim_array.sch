v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim array: RF(code) = 1/(G_main + (15 - code) G_unit)} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=in}
C {iopin.sym} 120 -200 0 0 {name=p2 lab=out}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=trim3}
C {ipin.sym} 360 -200 0 0 {name=p4 lab=trim2}
C {ipin.sym} 480 -200 0 0 {name=p5 lab=trim1}
C {ipin.sym} 600 -200 0 0 {name=p6 lab=trim0}
C {iopin.sym} 720 -200 0 0 {name=p7 lab=vdd}
C {iopin.sym} 840 -200 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R1 w=1e-6 l=6.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {fixed RF, 1.72 kOhm, alone at code 15, 14.7 units with their switches} -160 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} -200 30 0 1 {name=l2 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit buffer, minimum pmos} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l4 lab=trim0}
C {lab_pin.sym} 20 430 0 1 {name=l5 lab=sel0}
C {lab_pin.sym} 20 400 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter, static} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l7 lab=sel0}
C {lab_pin.sym} -20 500 0 0 {name=l8 lab=trim0}
C {lab_pin.sym} 20 530 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=MP0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second inverter gives the pmos gate} 190 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 130 400 0 0 {name=l12 lab=sel0}
C {lab_pin.sym} 170 430 0 1 {name=l13 lab=selb0}
C {lab_pin.sym} 170 400 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 500 0 0 {name=MN0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} 190 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 470 0 1 {name=l15 lab=selb0}
C {lab_pin.sym} 130 500 0 0 {name=l16 lab=sel0}
C {lab_pin.sym} 170 530 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 170 500 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l20 lab=trim1}
C {lab_pin.sym} 320 430 0 1 {name=l21 lab=sel1}
C {lab_pin.sym} 320 400 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l23 lab=sel1}
C {lab_pin.sym} 280 500 0 0 {name=l24 lab=trim1}
C {lab_pin.sym} 320 530 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 400 0 0 {name=MP1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 430 400 0 0 {name=l28 lab=sel1}
C {lab_pin.sym} 470 430 0 1 {name=l29 lab=selb1}
C {lab_pin.sym} 470 400 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 500 0 0 {name=MN1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=l31 lab=selb1}
C {lab_pin.sym} 430 500 0 0 {name=l32 lab=sel1}
C {lab_pin.sym} 470 530 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 470 500 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l36 lab=trim2}
C {lab_pin.sym} 620 430 0 1 {name=l37 lab=sel2}
C {lab_pin.sym} 620 400 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l39 lab=sel2}
C {lab_pin.sym} 580 500 0 0 {name=l40 lab=trim2}
C {lab_pin.sym} 620 530 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MP2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 730 400 0 0 {name=l44 lab=sel2}
C {lab_pin.sym} 770 430 0 1 {name=l45 lab=selb2}
C {lab_pin.sym} 770 400 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 500 0 0 {name=MN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 470 0 1 {name=l47 lab=selb2}
C {lab_pin.sym} 730 500 0 0 {name=l48 lab=sel2}
C {lab_pin.sym} 770 530 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 770 500 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MP3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l52 lab=trim3}
C {lab_pin.sym} 920 430 0 1 {name=l53 lab=sel3}
C {lab_pin.sym} 920 400 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l55 lab=sel3}
C {lab_pin.sym} 880 500 0 0 {name=l56 lab=trim3}
C {lab_pin.sym} 920 530 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 400 0 0 {name=MP3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 370 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1030 400 0 0 {name=l60 lab=sel3}
C {lab_pin.sym} 1070 430 0 1 {name=l61 lab=selb3}
C {lab_pin.sym} 1070 400 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 500 0 0 {name=MN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 470 0 1 {name=l63 lab=selb3}
C {lab_pin.sym} 1030 500 0 0 {name=l64 lab=sel3}
C {lab_pin.sym} 1070 530 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1070 500 0 1 {name=l66 lab=vss}
C {trim_unit.sym} 0 800 0 0 {name=x1}
C {lab_pin.sym} -80 780 0 0 {name=l67 lab=in}
C {lab_pin.sym} 80 780 0 1 {name=l68 lab=out}
C {lab_pin.sym} -80 800 0 0 {name=l69 lab=sel0}
C {lab_pin.sym} -80 820 0 0 {name=l70 lab=selb0}
C {lab_pin.sym} -20 740 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l72 lab=vss}
C {trim_unit.sym} 300 800 0 0 {name=x2}
C {lab_pin.sym} 220 780 0 0 {name=l73 lab=in}
C {lab_pin.sym} 380 780 0 1 {name=l74 lab=out}
C {lab_pin.sym} 220 800 0 0 {name=l75 lab=sel1}
C {lab_pin.sym} 220 820 0 0 {name=l76 lab=selb1}
C {lab_pin.sym} 280 740 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 280 860 0 0 {name=l78 lab=vss}
C {trim_unit.sym} 600 800 0 0 {name=x3}
C {lab_pin.sym} 520 780 0 0 {name=l79 lab=in}
C {lab_pin.sym} 680 780 0 1 {name=l80 lab=out}
C {lab_pin.sym} 520 800 0 0 {name=l81 lab=sel1}
C {lab_pin.sym} 520 820 0 0 {name=l82 lab=selb1}
C {lab_pin.sym} 580 740 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 580 860 0 0 {name=l84 lab=vss}
C {trim_unit.sym} 900 800 0 0 {name=x4}
C {lab_pin.sym} 820 780 0 0 {name=l85 lab=in}
C {lab_pin.sym} 980 780 0 1 {name=l86 lab=out}
C {lab_pin.sym} 820 800 0 0 {name=l87 lab=sel2}
C {lab_pin.sym} 820 820 0 0 {name=l88 lab=selb2}
C {lab_pin.sym} 880 740 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 880 860 0 0 {name=l90 lab=vss}
C {trim_unit.sym} 1200 800 0 0 {name=x5}
C {lab_pin.sym} 1120 780 0 0 {name=l91 lab=in}
C {lab_pin.sym} 1280 780 0 1 {name=l92 lab=out}
C {lab_pin.sym} 1120 800 0 0 {name=l93 lab=sel2}
C {lab_pin.sym} 1120 820 0 0 {name=l94 lab=selb2}
C {lab_pin.sym} 1180 740 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1180 860 0 0 {name=l96 lab=vss}
C {trim_unit.sym} 1500 800 0 0 {name=x6}
C {lab_pin.sym} 1420 780 0 0 {name=l97 lab=in}
C {lab_pin.sym} 1580 780 0 1 {name=l98 lab=out}
C {lab_pin.sym} 1420 800 0 0 {name=l99 lab=sel2}
C {lab_pin.sym} 1420 820 0 0 {name=l100 lab=selb2}
C {lab_pin.sym} 1480 740 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1480 860 0 0 {name=l102 lab=vss}
C {trim_unit.sym} 1800 800 0 0 {name=x7}
C {lab_pin.sym} 1720 780 0 0 {name=l103 lab=in}
C {lab_pin.sym} 1880 780 0 1 {name=l104 lab=out}
C {lab_pin.sym} 1720 800 0 0 {name=l105 lab=sel2}
C {lab_pin.sym} 1720 820 0 0 {name=l106 lab=selb2}
C {lab_pin.sym} 1780 740 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1780 860 0 0 {name=l108 lab=vss}
C {trim_unit.sym} 2100 800 0 0 {name=x8}
C {lab_pin.sym} 2020 780 0 0 {name=l109 lab=in}
C {lab_pin.sym} 2180 780 0 1 {name=l110 lab=out}
C {lab_pin.sym} 2020 800 0 0 {name=l111 lab=sel3}
C {lab_pin.sym} 2020 820 0 0 {name=l112 lab=selb3}
C {lab_pin.sym} 2080 740 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2080 860 0 0 {name=l114 lab=vss}
C {trim_unit.sym} 0 1100 0 0 {name=x9}
C {lab_pin.sym} -80 1080 0 0 {name=l115 lab=in}
C {lab_pin.sym} 80 1080 0 1 {name=l116 lab=out}
C {lab_pin.sym} -80 1100 0 0 {name=l117 lab=sel3}
C {lab_pin.sym} -80 1120 0 0 {name=l118 lab=selb3}
C {lab_pin.sym} -20 1040 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -20 1160 0 0 {name=l120 lab=vss}
C {trim_unit.sym} 300 1100 0 0 {name=x10}
C {lab_pin.sym} 220 1080 0 0 {name=l121 lab=in}
C {lab_pin.sym} 380 1080 0 1 {name=l122 lab=out}
C {lab_pin.sym} 220 1100 0 0 {name=l123 lab=sel3}
C {lab_pin.sym} 220 1120 0 0 {name=l124 lab=selb3}
C {lab_pin.sym} 280 1040 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 280 1160 0 0 {name=l126 lab=vss}
C {trim_unit.sym} 600 1100 0 0 {name=x11}
C {lab_pin.sym} 520 1080 0 0 {name=l127 lab=in}
C {lab_pin.sym} 680 1080 0 1 {name=l128 lab=out}
C {lab_pin.sym} 520 1100 0 0 {name=l129 lab=sel3}
C {lab_pin.sym} 520 1120 0 0 {name=l130 lab=selb3}
C {lab_pin.sym} 580 1040 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 580 1160 0 0 {name=l132 lab=vss}
C {trim_unit.sym} 900 1100 0 0 {name=x12}
C {lab_pin.sym} 820 1080 0 0 {name=l133 lab=in}
C {lab_pin.sym} 980 1080 0 1 {name=l134 lab=out}
C {lab_pin.sym} 820 1100 0 0 {name=l135 lab=sel3}
C {lab_pin.sym} 820 1120 0 0 {name=l136 lab=selb3}
C {lab_pin.sym} 880 1040 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 880 1160 0 0 {name=l138 lab=vss}
C {trim_unit.sym} 1200 1100 0 0 {name=x13}
C {lab_pin.sym} 1120 1080 0 0 {name=l139 lab=in}
C {lab_pin.sym} 1280 1080 0 1 {name=l140 lab=out}
C {lab_pin.sym} 1120 1100 0 0 {name=l141 lab=sel3}
C {lab_pin.sym} 1120 1120 0 0 {name=l142 lab=selb3}
C {lab_pin.sym} 1180 1040 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1180 1160 0 0 {name=l144 lab=vss}
C {trim_unit.sym} 1500 1100 0 0 {name=x14}
C {lab_pin.sym} 1420 1080 0 0 {name=l145 lab=in}
C {lab_pin.sym} 1580 1080 0 1 {name=l146 lab=out}
C {lab_pin.sym} 1420 1100 0 0 {name=l147 lab=sel3}
C {lab_pin.sym} 1420 1120 0 0 {name=l148 lab=selb3}
C {lab_pin.sym} 1480 1040 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1480 1160 0 0 {name=l150 lab=vss}
C {trim_unit.sym} 1800 1100 0 0 {name=x15}
C {lab_pin.sym} 1720 1080 0 0 {name=l151 lab=in}
C {lab_pin.sym} 1880 1080 0 1 {name=l152 lab=out}
C {lab_pin.sym} 1720 1100 0 0 {name=l153 lab=sel3}
C {lab_pin.sym} 1720 1120 0 0 {name=l154 lab=selb3}
C {lab_pin.sym} 1780 1040 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1780 1160 0 0 {name=l156 lab=vss}
T {a bit at 1 opens its branch: bit k switches 2^k units} 0 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 1400 0 0 {name=C1 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {16 fF across RF while bit 3 is low: the zero that keeps 52 deg at code 0} -160 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 1370 0 0 {name=l157 lab=out}
C {lab_pin.sym} -200 1430 0 0 {name=l158 lab=cf}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MNF l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit switch, at the input end so its junctions add to C_T and not to vtia} 140 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1370 0 1 {name=l159 lab=cf}
C {lab_pin.sym} 80 1400 0 0 {name=l160 lab=sel3}
C {lab_pin.sym} 120 1430 0 1 {name=l161 lab=in}
C {lab_pin.sym} 120 1400 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1550 0 0 {name=MPF l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1520 0 1 {name=l163 lab=in}
C {lab_pin.sym} 80 1550 0 0 {name=l164 lab=selb3}
C {lab_pin.sym} 120 1580 0 1 {name=l165 lab=cf}
C {lab_pin.sym} 120 1550 0 1 {name=l166 lab=vdd}
