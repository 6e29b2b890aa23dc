v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vddd}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=trim4}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=trim3}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=trim0}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=half}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=tail_a}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=tail_b}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=ib_dac}
T {reference} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=M0 l=6u w=26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l1 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 -770 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -800 0 0 {name=l4 sig_type=std_logic lab=vss}
T {26 um/6 um: a unit of two 8 um/3 um devices gives 24 uA} 40 -850 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 0 -630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l5 sig_type=std_logic lab=bit0_b}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 -530 0 0 {name=l7 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -500 0 0 {name=l8 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MN0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 0 {name=l9 sig_type=std_logic lab=bit0_b}
C {lab_pin.sym} -20 -360 0 0 {name=l10 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 -330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -360 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -500 0 0 {name=MP0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -470 0 0 {name=l13 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 240 -500 0 0 {name=l14 sig_type=std_logic lab=bit0_b}
C {lab_pin.sym} 280 -530 0 0 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 -500 0 0 {name=l16 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -360 0 0 {name=MN0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -390 0 0 {name=l17 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 240 -360 0 0 {name=l18 sig_type=std_logic lab=bit0_b}
C {lab_pin.sym} 280 -330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -360 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -500 0 0 {name=MA0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -530 0 0 {name=l21 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 500 -500 0 0 {name=l22 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 540 -470 0 0 {name=l23 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 540 -500 0 0 {name=l24 sig_type=std_logic lab=vss}
T {4 um per unit: a few mV of drop at 24 uA} 560 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -500 0 0 {name=MB0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -530 0 0 {name=l25 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 760 -500 0 0 {name=l26 sig_type=std_logic lab=bit0_b}
C {lab_pin.sym} 800 -470 0 0 {name=l27 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 800 -500 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -500 0 0 {name=MU0_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -530 0 0 {name=l29 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 1020 -500 0 0 {name=l30 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1060 -470 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -500 0 0 {name=l32 sig_type=std_logic lab=vss}
T {W/L four times the diode share, 24 um2 for matching} 1080 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -500 0 0 {name=MU0_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 0 {name=l33 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 1280 -500 0 0 {name=l34 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1320 -470 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {two half-unit devices per unit} 1040 -630 0 0 0.2 0.2 {}
T {bit 1, 2 units} 0 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l37 sig_type=std_logic lab=bit1_b}
C {lab_pin.sym} -20 100 0 0 {name=l38 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 70 0 0 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 100 0 0 {name=l40 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l41 sig_type=std_logic lab=bit1_b}
C {lab_pin.sym} -20 240 0 0 {name=l42 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 270 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 100 0 0 {name=MP1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l45 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 240 100 0 0 {name=l46 sig_type=std_logic lab=bit1_b}
C {lab_pin.sym} 280 70 0 0 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 100 0 0 {name=l48 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=MN1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l49 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 240 240 0 0 {name=l50 sig_type=std_logic lab=bit1_b}
C {lab_pin.sym} 280 270 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 240 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MA1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l53 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 500 100 0 0 {name=l54 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 540 130 0 0 {name=l55 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 540 100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=MB1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l57 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 760 100 0 0 {name=l58 sig_type=std_logic lab=bit1_b}
C {lab_pin.sym} 800 130 0 0 {name=l59 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 800 100 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MU1_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l61 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1020 100 0 0 {name=l62 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1060 130 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MU1_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l65 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1280 100 0 0 {name=l66 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1320 130 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=MU1_2 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 0 {name=l69 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1540 100 0 0 {name=l70 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1580 130 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 100 0 0 {name=MU1_3 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 70 0 0 {name=l73 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1800 100 0 0 {name=l74 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1840 130 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {bit 2, 4 units} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l77 sig_type=std_logic lab=bit2_b}
C {lab_pin.sym} -20 700 0 0 {name=l78 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 670 0 0 {name=l79 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 700 0 0 {name=l80 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l81 sig_type=std_logic lab=bit2_b}
C {lab_pin.sym} -20 840 0 0 {name=l82 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 870 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 700 0 0 {name=MP2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 730 0 0 {name=l85 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 240 700 0 0 {name=l86 sig_type=std_logic lab=bit2_b}
C {lab_pin.sym} 280 670 0 0 {name=l87 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 700 0 0 {name=l88 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 840 0 0 {name=MN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 810 0 0 {name=l89 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 240 840 0 0 {name=l90 sig_type=std_logic lab=bit2_b}
C {lab_pin.sym} 280 870 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 840 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MA2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 0 {name=l93 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 500 700 0 0 {name=l94 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 540 730 0 0 {name=l95 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 540 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 700 0 0 {name=MB2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l97 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 760 700 0 0 {name=l98 sig_type=std_logic lab=bit2_b}
C {lab_pin.sym} 800 730 0 0 {name=l99 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 800 700 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=MU2_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l101 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1020 700 0 0 {name=l102 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1060 730 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 700 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MU2_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l105 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1280 700 0 0 {name=l106 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1320 730 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 700 0 0 {name=MU2_2 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 0 {name=l109 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1540 700 0 0 {name=l110 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1580 730 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 700 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 700 0 0 {name=MU2_3 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 670 0 0 {name=l113 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1800 700 0 0 {name=l114 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1840 730 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 700 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 700 0 0 {name=MU2_4 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 670 0 0 {name=l117 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 2060 700 0 0 {name=l118 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2100 730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 700 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 700 0 0 {name=MU2_5 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 670 0 0 {name=l121 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 2320 700 0 0 {name=l122 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2360 730 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 700 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=MU2_6 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 0 {name=l125 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 2580 700 0 0 {name=l126 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2620 730 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 700 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 700 0 0 {name=MU2_7 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 670 0 0 {name=l129 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 2840 700 0 0 {name=l130 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2880 730 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 700 0 0 {name=l132 sig_type=std_logic lab=vss}
T {bit 3, 8 units} 0 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l133 sig_type=std_logic lab=bit3_b}
C {lab_pin.sym} -20 1300 0 0 {name=l134 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 1270 0 0 {name=l135 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 1300 0 0 {name=l136 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MN3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l137 sig_type=std_logic lab=bit3_b}
C {lab_pin.sym} -20 1440 0 0 {name=l138 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 1470 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=MP3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 0 {name=l141 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 240 1300 0 0 {name=l142 sig_type=std_logic lab=bit3_b}
C {lab_pin.sym} 280 1270 0 0 {name=l143 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 1300 0 0 {name=l144 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=MN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 0 {name=l145 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 240 1440 0 0 {name=l146 sig_type=std_logic lab=bit3_b}
C {lab_pin.sym} 280 1470 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1440 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MA3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l149 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 500 1300 0 0 {name=l150 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 540 1330 0 0 {name=l151 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 540 1300 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1300 0 0 {name=MB3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l153 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 760 1300 0 0 {name=l154 sig_type=std_logic lab=bit3_b}
C {lab_pin.sym} 800 1330 0 0 {name=l155 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 800 1300 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=MU3_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l157 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 1020 1300 0 0 {name=l158 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1060 1330 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1300 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=MU3_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l161 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 1280 1300 0 0 {name=l162 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1320 1330 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1300 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=MU3_2 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 0 {name=l165 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 1540 1300 0 0 {name=l166 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1580 1330 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1300 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1300 0 0 {name=MU3_3 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1270 0 0 {name=l169 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 1800 1300 0 0 {name=l170 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1840 1330 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1300 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1300 0 0 {name=MU3_4 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 0 {name=l173 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 2060 1300 0 0 {name=l174 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2100 1330 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1300 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1300 0 0 {name=MU3_5 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1270 0 0 {name=l177 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 2320 1300 0 0 {name=l178 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2360 1330 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1300 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1300 0 0 {name=MU3_6 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 0 {name=l181 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 2580 1300 0 0 {name=l182 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2620 1330 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1300 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1300 0 0 {name=MU3_7 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1270 0 0 {name=l185 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 2840 1300 0 0 {name=l186 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2880 1330 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1300 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1300 0 0 {name=MU3_8 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1270 0 0 {name=l189 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 3100 1300 0 0 {name=l190 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3140 1330 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 1300 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1300 0 0 {name=MU3_9 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1270 0 0 {name=l193 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 3360 1300 0 0 {name=l194 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3400 1330 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 1300 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1300 0 0 {name=MU3_10 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1270 0 0 {name=l197 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 3620 1300 0 0 {name=l198 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3660 1330 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 1300 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1300 0 0 {name=MU3_11 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1270 0 0 {name=l201 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 3880 1300 0 0 {name=l202 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3920 1330 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 1300 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1300 0 0 {name=MU3_12 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 1270 0 0 {name=l205 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 4140 1300 0 0 {name=l206 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4180 1330 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 1300 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 1300 0 0 {name=MU3_13 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 1270 0 0 {name=l209 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 4400 1300 0 0 {name=l210 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4440 1330 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 1300 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 1300 0 0 {name=MU3_14 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 1270 0 0 {name=l213 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 4660 1300 0 0 {name=l214 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4700 1330 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 1300 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1300 0 0 {name=MU3_15 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4960 1270 0 0 {name=l217 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 4920 1300 0 0 {name=l218 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4960 1330 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4960 1300 0 0 {name=l220 sig_type=std_logic lab=vss}
T {bit 4, 16 units} 0 1770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MP4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l221 sig_type=std_logic lab=bit4_b}
C {lab_pin.sym} -20 1900 0 0 {name=l222 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 1870 0 0 {name=l223 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 1900 0 0 {name=l224 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=MN4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l225 sig_type=std_logic lab=bit4_b}
C {lab_pin.sym} -20 2040 0 0 {name=l226 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 2070 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2040 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1900 0 0 {name=MP4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1930 0 0 {name=l229 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 240 1900 0 0 {name=l230 sig_type=std_logic lab=bit4_b}
C {lab_pin.sym} 280 1870 0 0 {name=l231 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 1900 0 0 {name=l232 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2040 0 0 {name=MN4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2010 0 0 {name=l233 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 240 2040 0 0 {name=l234 sig_type=std_logic lab=bit4_b}
C {lab_pin.sym} 280 2070 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2040 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1900 0 0 {name=MA4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1870 0 0 {name=l237 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 500 1900 0 0 {name=l238 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 540 1930 0 0 {name=l239 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 540 1900 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1900 0 0 {name=MB4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1870 0 0 {name=l241 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 760 1900 0 0 {name=l242 sig_type=std_logic lab=bit4_b}
C {lab_pin.sym} 800 1930 0 0 {name=l243 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 800 1900 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1900 0 0 {name=MU4_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 0 {name=l245 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1020 1900 0 0 {name=l246 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1060 1930 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1900 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1900 0 0 {name=MU4_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1870 0 0 {name=l249 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1280 1900 0 0 {name=l250 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1320 1930 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1900 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1900 0 0 {name=MU4_2 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1870 0 0 {name=l253 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1540 1900 0 0 {name=l254 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1580 1930 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1900 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1900 0 0 {name=MU4_3 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1870 0 0 {name=l257 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1800 1900 0 0 {name=l258 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1840 1930 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1900 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1900 0 0 {name=MU4_4 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1870 0 0 {name=l261 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 2060 1900 0 0 {name=l262 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2100 1930 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1900 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1900 0 0 {name=MU4_5 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1870 0 0 {name=l265 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 2320 1900 0 0 {name=l266 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2360 1930 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1900 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1900 0 0 {name=MU4_6 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1870 0 0 {name=l269 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 2580 1900 0 0 {name=l270 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2620 1930 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1900 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1900 0 0 {name=MU4_7 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1870 0 0 {name=l273 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 2840 1900 0 0 {name=l274 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2880 1930 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1900 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1900 0 0 {name=MU4_8 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1870 0 0 {name=l277 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 3100 1900 0 0 {name=l278 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3140 1930 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 1900 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1900 0 0 {name=MU4_9 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1870 0 0 {name=l281 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 3360 1900 0 0 {name=l282 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3400 1930 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 1900 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1900 0 0 {name=MU4_10 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1870 0 0 {name=l285 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 3620 1900 0 0 {name=l286 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3660 1930 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 1900 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1900 0 0 {name=MU4_11 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1870 0 0 {name=l289 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 3880 1900 0 0 {name=l290 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3920 1930 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 1900 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1900 0 0 {name=MU4_12 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 1870 0 0 {name=l293 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 4140 1900 0 0 {name=l294 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4180 1930 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 1900 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 1900 0 0 {name=MU4_13 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 1870 0 0 {name=l297 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 4400 1900 0 0 {name=l298 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4440 1930 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 1900 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 1900 0 0 {name=MU4_14 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 1870 0 0 {name=l301 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 4660 1900 0 0 {name=l302 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4700 1930 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 1900 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1900 0 0 {name=MU4_15 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4960 1870 0 0 {name=l305 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 4920 1900 0 0 {name=l306 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4960 1930 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4960 1900 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2100 0 0 {name=MU4_16 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 0 {name=l309 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1020 2100 0 0 {name=l310 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1060 2130 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2100 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2100 0 0 {name=MU4_17 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2070 0 0 {name=l313 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1280 2100 0 0 {name=l314 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1320 2130 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2100 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=MU4_18 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2070 0 0 {name=l317 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1540 2100 0 0 {name=l318 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1580 2130 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2100 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2100 0 0 {name=MU4_19 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2070 0 0 {name=l321 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 1800 2100 0 0 {name=l322 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1840 2130 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2100 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2100 0 0 {name=MU4_20 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 0 {name=l325 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 2060 2100 0 0 {name=l326 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2100 2130 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 2100 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2100 0 0 {name=MU4_21 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2070 0 0 {name=l329 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 2320 2100 0 0 {name=l330 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2360 2130 0 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 2100 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2100 0 0 {name=MU4_22 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2070 0 0 {name=l333 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 2580 2100 0 0 {name=l334 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2620 2130 0 0 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2100 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 2100 0 0 {name=MU4_23 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 2070 0 0 {name=l337 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 2840 2100 0 0 {name=l338 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2880 2130 0 0 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 2100 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2100 0 0 {name=MU4_24 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2070 0 0 {name=l341 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 3100 2100 0 0 {name=l342 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3140 2130 0 0 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 2100 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 2100 0 0 {name=MU4_25 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 2070 0 0 {name=l345 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 3360 2100 0 0 {name=l346 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3400 2130 0 0 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 2100 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 2100 0 0 {name=MU4_26 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 2070 0 0 {name=l349 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 3620 2100 0 0 {name=l350 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3660 2130 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 2100 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 2100 0 0 {name=MU4_27 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 2070 0 0 {name=l353 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 3880 2100 0 0 {name=l354 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 3920 2130 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 2100 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 2100 0 0 {name=MU4_28 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 2070 0 0 {name=l357 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 4140 2100 0 0 {name=l358 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4180 2130 0 0 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 2100 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 2100 0 0 {name=MU4_29 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 2070 0 0 {name=l361 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 4400 2100 0 0 {name=l362 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4440 2130 0 0 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 2100 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 2100 0 0 {name=MU4_30 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 2070 0 0 {name=l365 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 4660 2100 0 0 {name=l366 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4700 2130 0 0 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 2100 0 0 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 2100 0 0 {name=MU4_31 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4960 2070 0 0 {name=l369 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 4920 2100 0 0 {name=l370 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 4960 2130 0 0 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4960 2100 0 0 {name=l372 sig_type=std_logic lab=vss}
T {half unit, to tail_b while half is high, else to tail_a} 0 2370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MPHa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l373 sig_type=std_logic lab=half_b}
C {lab_pin.sym} -20 2500 0 0 {name=l374 sig_type=std_logic lab=half}
C {lab_pin.sym} 20 2470 0 0 {name=l375 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 2500 0 0 {name=l376 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MNHa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l377 sig_type=std_logic lab=half_b}
C {lab_pin.sym} -20 2640 0 0 {name=l378 sig_type=std_logic lab=half}
C {lab_pin.sym} 20 2670 0 0 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2640 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2500 0 0 {name=MPHb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2530 0 0 {name=l381 sig_type=std_logic lab=half_on}
C {lab_pin.sym} 240 2500 0 0 {name=l382 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 280 2470 0 0 {name=l383 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 2500 0 0 {name=l384 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2640 0 0 {name=MNHb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2610 0 0 {name=l385 sig_type=std_logic lab=half_on}
C {lab_pin.sym} 240 2640 0 0 {name=l386 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 280 2670 0 0 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2640 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2500 0 0 {name=MBH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2470 0 0 {name=l389 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 500 2500 0 0 {name=l390 sig_type=std_logic lab=half_on}
C {lab_pin.sym} 540 2530 0 0 {name=l391 sig_type=std_logic lab=drain_h}
C {lab_pin.sym} 540 2500 0 0 {name=l392 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2500 0 0 {name=MDH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2470 0 0 {name=l393 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 760 2500 0 0 {name=l394 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 800 2530 0 0 {name=l395 sig_type=std_logic lab=drain_h}
C {lab_pin.sym} 800 2500 0 0 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2500 0 0 {name=MUH l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2470 0 0 {name=l397 sig_type=std_logic lab=drain_h}
C {lab_pin.sym} 1020 2500 0 0 {name=l398 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1060 2530 0 0 {name=l399 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2500 0 0 {name=l400 sig_type=std_logic lab=vss}
T {same device as the units} 1080 2450 0 0 0.2 0.2 {}
