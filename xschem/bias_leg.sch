v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=en}
C {ipin.sym} 360 -200 0 0 {name=p4 lab=ibn}
C {ipin.sym} 480 -200 0 0 {name=p5 lab=ibv}
C {ipin.sym} 600 -200 0 0 {name=p6 lab=ibc}
C {ipin.sym} 720 -200 0 0 {name=p7 lab=ibi}
C {opin.sym} 840 -200 0 0 {name=p8 lab=vbn}
C {opin.sym} 960 -200 0 0 {name=p9 lab=vbi}
C {opin.sym} 1080 -200 0 0 {name=p10 lab=vbp}
C {opin.sym} 1200 -200 0 0 {name=p11 lab=vb}
C {opin.sym} 1320 -200 0 0 {name=p12 lab=st}
C {opin.sym} 1440 -200 0 0 {name=p13 lab=stb}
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
T {current switches} 560 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=M5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos, its source rises to pass 432 uA. an nmos lost its overdrive to the body effect at ss_cold} 750 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 30 0 1 {name=l17 lab=ibn}
C {lab_pin.sym} 600 60 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 640 90 0 1 {name=l19 lab=vbg}
C {lab_pin.sym} 640 60 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 220 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos, the line sits near 0.9 to 1 V} 750 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 250 0 1 {name=l21 lab=ibv}
C {lab_pin.sym} 600 220 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 640 190 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 640 220 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 380 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos, the line sits near 0.9 to 1 V} 750 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 410 0 1 {name=l25 lab=vc}
C {lab_pin.sym} 600 380 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 640 350 0 1 {name=l27 lab=ibc}
C {lab_pin.sym} 640 380 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 540 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {open, the core's source runs into its rail} 750 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 510 0 1 {name=l29 lab=ibi}
C {lab_pin.sym} 600 540 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 640 570 0 1 {name=l31 lab=vbi}
C {lab_pin.sym} 640 540 0 1 {name=l32 lab=vdd}
T {tail reference} 1120 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 60 0 0 {name=M9 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four tail units at their density, 432 uA. its area sets the split of the lanes. drain one pair vgs below vc} 1310 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 30 0 1 {name=l33 lab=nt}
C {lab_pin.sym} 1160 60 0 0 {name=l34 lab=vbg}
C {lab_pin.sym} 1200 90 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1200 60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 220 0 0 {name=M10 l=0.13u w=17.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {at M14's current density in the core} 1310 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 190 0 1 {name=l37 lab=vbg}
C {lab_pin.sym} 1160 220 0 0 {name=l38 lab=vc}
C {lab_pin.sym} 1200 250 0 1 {name=l39 lab=nt}
C {lab_pin.sym} 1200 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1180 380 0 0 {name=R1 w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.2 V below vdd with the 54 uA sink} 1310 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 350 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 410 0 1 {name=l42 lab=vc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 540 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off clamp} 1310 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 510 0 1 {name=l43 lab=vbg}
C {lab_pin.sym} 1160 540 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1200 570 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1200 540 0 1 {name=l46 lab=vss}
T {ramp} 1680 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1740 60 0 0 {name=R2 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.18 us into C1 and 2 pF of tail gates} 1870 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 30 0 1 {name=l47 lab=vbg}
C {lab_pin.sym} 1740 90 0 1 {name=l48 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 1740 220 0 0 {name=C1 w=30u l=30u model=cap_cmim spiceprefix=X m=1}
T {lane's 8 mA rise over about 1.5 us} 1870 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 190 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 1740 250 0 1 {name=l50 lab=vss}
T {tia replica} 2240 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=M12 l=0.5u w=8.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 uA, ramped with vbn} 2430 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 30 0 1 {name=l51 lab=vbp}
C {lab_pin.sym} 2280 60 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 2320 90 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2320 60 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 220 0 0 {name=M13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {the tia's pmos at 1/25} 2430 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 250 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 2280 220 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 2320 190 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2320 220 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 380 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off clamp} 2430 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 410 0 1 {name=l59 lab=vbp}
C {lab_pin.sym} 2280 380 0 0 {name=l60 lab=eni}
C {lab_pin.sym} 2320 350 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2320 380 0 1 {name=l62 lab=vdd}
T {splitter reference} 2800 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2860 60 0 0 {name=R3 w=1u l=18.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.25 V above the diode M15} 2990 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 30 0 1 {name=l63 lab=vb}
C {lab_pin.sym} 2860 90 0 1 {name=l64 lab=vbd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 220 0 0 {name=M15 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {near the pair's vgs at 400 uA} 2990 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 190 0 1 {name=l65 lab=vbd}
C {lab_pin.sym} 2840 220 0 0 {name=l66 lab=vbd}
C {lab_pin.sym} 2880 250 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2880 220 0 1 {name=l68 lab=vss}
T {error amplifier tail} 3360 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 60 0 0 {name=M16 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail unit as a diode, 50 uA} 3550 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 30 0 1 {name=l69 lab=vbi}
C {lab_pin.sym} 3400 60 0 0 {name=l70 lab=vbi}
C {lab_pin.sym} 3440 90 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3440 60 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 220 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off clamp} 3550 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 190 0 1 {name=l73 lab=vbi}
C {lab_pin.sym} 3400 220 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 3440 250 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3440 220 0 1 {name=l76 lab=vss}
T {start-up window} 3920 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 60 0 0 {name=M18 l=7.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 0.2 uA from the replica} 4110 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 90 0 1 {name=l77 lab=vt}
C {lab_pin.sym} 3960 60 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 4000 30 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 4000 60 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3980 220 0 0 {name=C2 w=35u l=35u model=cap_cmim spiceprefix=X m=1}
T {closes about 5 us after enable, past the ramp} 4110 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 190 0 1 {name=l81 lab=vt}
C {lab_pin.sym} 3980 250 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 380 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset while off, each enable starts a window} 4110 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 350 0 1 {name=l83 lab=vt}
C {lab_pin.sym} 3960 380 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 4000 410 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 4000 380 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 540 0 0 {name=M20 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latches vt high once it crosses} 4110 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 570 0 1 {name=l87 lab=vt}
C {lab_pin.sym} 3960 540 0 0 {name=l88 lab=ta}
C {lab_pin.sym} 4000 510 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 4000 540 0 1 {name=l90 lab=vdd}
T {window inverters} 4480 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 60 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L limits crowbar current} 4670 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 90 0 1 {name=l91 lab=ta}
C {lab_pin.sym} 4520 60 0 0 {name=l92 lab=vt}
C {lab_pin.sym} 4560 30 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 4560 60 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 220 0 0 {name=M22 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L limits crowbar current} 4670 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 190 0 1 {name=l95 lab=ta}
C {lab_pin.sym} 4520 220 0 0 {name=l96 lab=vt}
C {lab_pin.sym} 4560 250 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 4560 220 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 380 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 4670 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 410 0 1 {name=l99 lab=tb}
C {lab_pin.sym} 4520 380 0 0 {name=l100 lab=ta}
C {lab_pin.sym} 4560 350 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 4560 380 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 540 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} 4670 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 510 0 1 {name=l103 lab=tb}
C {lab_pin.sym} 4520 540 0 0 {name=l104 lab=ta}
C {lab_pin.sym} 4560 570 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 4560 540 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 700 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the window switches} 4670 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 730 0 1 {name=l107 lab=st}
C {lab_pin.sym} 4520 700 0 0 {name=l108 lab=tb}
C {lab_pin.sym} 4560 670 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 4560 700 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 860 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the window switches} 4670 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 830 0 1 {name=l111 lab=st}
C {lab_pin.sym} 4520 860 0 0 {name=l112 lab=tb}
C {lab_pin.sym} 4560 890 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 4560 860 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 1020 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the window switches} 4670 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 1050 0 1 {name=l115 lab=stb}
C {lab_pin.sym} 4520 1020 0 0 {name=l116 lab=st}
C {lab_pin.sym} 4560 990 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 4560 1020 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 1180 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the window switches} 4670 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 1150 0 1 {name=l119 lab=stb}
C {lab_pin.sym} 4520 1180 0 0 {name=l120 lab=st}
C {lab_pin.sym} 4560 1210 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 4560 1180 0 1 {name=l122 lab=vss}
