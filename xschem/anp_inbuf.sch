v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 20 0 0 {name=p4 lab=data}
C {ipin.sym} -400 60 0 0 {name=p5 lab=gen_en}
C {ipin.sym} -400 100 0 0 {name=p6 lab=pulse_end}
C {opin.sym} -400 140 0 0 {name=p7 lab=clk_buf}
C {opin.sym} -400 180 0 0 {name=p8 lab=launch}
C {opin.sym} -400 220 0 0 {name=p9 lab=dq}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ckn}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {clock receiver, a few fF on the 50 ohm line pull-down} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {clock receiver, a few fF on the 50 ohm line pull-up} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=clk_buf}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {clock driver for 20 fF outside and two DFFs pull-down} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l13 lab=clk_buf}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vdd}
T {clock driver for 20 fF outside and two DFFs pull-up} 1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=data_m}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=ckn}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=data}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vss}
T {master input gate, open while clk is low} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=data_m}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=clk_buf}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=data}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {master input gate, open while clk is low} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l25 lab=data_mb}
C {lab_pin.sym} 180 240 0 0 {name=l26 lab=data_m}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l28 lab=vss}
T {master inverter, minimum pull-down} 240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l29 lab=data_mb}
C {lab_pin.sym} 500 240 0 0 {name=l30 lab=data_m}
C {lab_pin.sym} 540 210 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 540 240 0 0 {name=l32 lab=vdd}
T {master inverter, minimum pull-up} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 0 {name=l33 lab=data_mf}
C {lab_pin.sym} 820 240 0 0 {name=l34 lab=data_mb}
C {lab_pin.sym} 860 270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 240 0 0 {name=l36 lab=vss}
T {master keeper, minimum pull-down} 880 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 240 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l37 lab=data_mf}
C {lab_pin.sym} 1140 240 0 0 {name=l38 lab=data_mb}
C {lab_pin.sym} 1180 210 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l40 lab=vdd}
T {master keeper, minimum pull-up} 1200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 240 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 210 0 0 {name=l41 lab=data_m}
C {lab_pin.sym} 1460 240 0 0 {name=l42 lab=clk_buf}
C {lab_pin.sym} 1500 270 0 0 {name=l43 lab=data_mf}
C {lab_pin.sym} 1500 240 0 0 {name=l44 lab=vss}
T {master keeper gate} 1520 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l45 lab=data_m}
C {lab_pin.sym} 1780 240 0 0 {name=l46 lab=ckn}
C {lab_pin.sym} 1820 210 0 0 {name=l47 lab=data_mf}
C {lab_pin.sym} 1820 240 0 0 {name=l48 lab=vdd}
T {master keeper gate} 1840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l49 lab=dq_n}
C {lab_pin.sym} 180 480 0 0 {name=l50 lab=clk_buf}
C {lab_pin.sym} 220 510 0 0 {name=l51 lab=data_mb}
C {lab_pin.sym} 220 480 0 0 {name=l52 lab=vss}
T {slave input gate, open while clk is high} 240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l53 lab=dq_n}
C {lab_pin.sym} 500 480 0 0 {name=l54 lab=ckn}
C {lab_pin.sym} 540 450 0 0 {name=l55 lab=data_mb}
C {lab_pin.sym} 540 480 0 0 {name=l56 lab=vdd}
T {slave input gate, open while clk is high} 560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l57 lab=dq}
C {lab_pin.sym} 820 480 0 0 {name=l58 lab=dq_n}
C {lab_pin.sym} 860 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l60 lab=vss}
T {slave output inverter, minimum pull-down} 880 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 480 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 510 0 0 {name=l61 lab=dq}
C {lab_pin.sym} 1140 480 0 0 {name=l62 lab=dq_n}
C {lab_pin.sym} 1180 450 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l64 lab=vdd}
T {slave output inverter, minimum pull-up} 1200 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 480 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 450 0 0 {name=l65 lab=data_sf}
C {lab_pin.sym} 1460 480 0 0 {name=l66 lab=dq}
C {lab_pin.sym} 1500 510 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1500 480 0 0 {name=l68 lab=vss}
T {slave keeper, minimum pull-down} 1520 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l69 lab=data_sf}
C {lab_pin.sym} 1780 480 0 0 {name=l70 lab=dq}
C {lab_pin.sym} 1820 450 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 480 0 0 {name=l72 lab=vdd}
T {slave keeper, minimum pull-up} 1840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l73 lab=dq_n}
C {lab_pin.sym} 180 720 0 0 {name=l74 lab=ckn}
C {lab_pin.sym} 220 750 0 0 {name=l75 lab=data_sf}
C {lab_pin.sym} 220 720 0 0 {name=l76 lab=vss}
T {slave keeper gate} 240 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l77 lab=dq_n}
C {lab_pin.sym} 500 720 0 0 {name=l78 lab=clk_buf}
C {lab_pin.sym} 540 690 0 0 {name=l79 lab=data_sf}
C {lab_pin.sym} 540 720 0 0 {name=l80 lab=vdd}
T {slave keeper gate} 560 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l81 lab=en_m}
C {lab_pin.sym} 820 720 0 0 {name=l82 lab=ckn}
C {lab_pin.sym} 860 750 0 0 {name=l83 lab=gen_en}
C {lab_pin.sym} 860 720 0 0 {name=l84 lab=vss}
T {master input gate, open while clk is low} 880 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 720 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l85 lab=en_m}
C {lab_pin.sym} 1140 720 0 0 {name=l86 lab=clk_buf}
C {lab_pin.sym} 1180 690 0 0 {name=l87 lab=gen_en}
C {lab_pin.sym} 1180 720 0 0 {name=l88 lab=vdd}
T {master input gate, open while clk is low} 1200 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 720 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 690 0 0 {name=l89 lab=en_mb}
C {lab_pin.sym} 1460 720 0 0 {name=l90 lab=en_m}
C {lab_pin.sym} 1500 750 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1500 720 0 0 {name=l92 lab=vss}
T {master inverter, minimum pull-down} 1520 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l93 lab=en_mb}
C {lab_pin.sym} 1780 720 0 0 {name=l94 lab=en_m}
C {lab_pin.sym} 1820 690 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 720 0 0 {name=l96 lab=vdd}
T {master inverter, minimum pull-up} 1840 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l97 lab=en_mf}
C {lab_pin.sym} 180 960 0 0 {name=l98 lab=en_mb}
C {lab_pin.sym} 220 990 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 960 0 0 {name=l100 lab=vss}
T {master keeper, minimum pull-down} 240 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 990 0 0 {name=l101 lab=en_mf}
C {lab_pin.sym} 500 960 0 0 {name=l102 lab=en_mb}
C {lab_pin.sym} 540 930 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 540 960 0 0 {name=l104 lab=vdd}
T {master keeper, minimum pull-up} 560 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l105 lab=en_m}
C {lab_pin.sym} 820 960 0 0 {name=l106 lab=clk_buf}
C {lab_pin.sym} 860 990 0 0 {name=l107 lab=en_mf}
C {lab_pin.sym} 860 960 0 0 {name=l108 lab=vss}
T {master keeper gate} 880 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 960 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 990 0 0 {name=l109 lab=en_m}
C {lab_pin.sym} 1140 960 0 0 {name=l110 lab=ckn}
C {lab_pin.sym} 1180 930 0 0 {name=l111 lab=en_mf}
C {lab_pin.sym} 1180 960 0 0 {name=l112 lab=vdd}
T {master keeper gate} 1200 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 960 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 930 0 0 {name=l113 lab=en_n}
C {lab_pin.sym} 1460 960 0 0 {name=l114 lab=clk_buf}
C {lab_pin.sym} 1500 990 0 0 {name=l115 lab=en_mb}
C {lab_pin.sym} 1500 960 0 0 {name=l116 lab=vss}
T {slave input gate, open while clk is high} 1520 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 0 {name=l117 lab=en_n}
C {lab_pin.sym} 1780 960 0 0 {name=l118 lab=ckn}
C {lab_pin.sym} 1820 930 0 0 {name=l119 lab=en_mb}
C {lab_pin.sym} 1820 960 0 0 {name=l120 lab=vdd}
T {slave input gate, open while clk is high} 1840 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l121 lab=en_q}
C {lab_pin.sym} 180 1200 0 0 {name=l122 lab=en_n}
C {lab_pin.sym} 220 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l124 lab=vss}
T {slave output inverter, minimum pull-down} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l125 lab=en_q}
C {lab_pin.sym} 500 1200 0 0 {name=l126 lab=en_n}
C {lab_pin.sym} 540 1170 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l128 lab=vdd}
T {slave output inverter, minimum pull-up} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l129 lab=en_sf}
C {lab_pin.sym} 820 1200 0 0 {name=l130 lab=en_q}
C {lab_pin.sym} 860 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=l132 lab=vss}
T {slave keeper, minimum pull-down} 880 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1200 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1230 0 0 {name=l133 lab=en_sf}
C {lab_pin.sym} 1140 1200 0 0 {name=l134 lab=en_q}
C {lab_pin.sym} 1180 1170 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l136 lab=vdd}
T {slave keeper, minimum pull-up} 1200 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1200 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l137 lab=en_n}
C {lab_pin.sym} 1460 1200 0 0 {name=l138 lab=ckn}
C {lab_pin.sym} 1500 1230 0 0 {name=l139 lab=en_sf}
C {lab_pin.sym} 1500 1200 0 0 {name=l140 lab=vss}
T {slave keeper gate} 1520 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l141 lab=en_n}
C {lab_pin.sym} 1780 1200 0 0 {name=l142 lab=clk_buf}
C {lab_pin.sym} 1820 1170 0 0 {name=l143 lab=en_sf}
C {lab_pin.sym} 1820 1200 0 0 {name=l144 lab=vdd}
T {slave keeper gate} 1840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1440 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l145 lab=ck_d1}
C {lab_pin.sym} 180 1440 0 0 {name=l146 lab=clk_buf}
C {lab_pin.sym} 220 1470 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 220 1440 0 0 {name=l148 lab=vss}
T {set pulse delay, minimum: about 110 ps in four pull-down} 240 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 0 {name=l149 lab=ck_d1}
C {lab_pin.sym} 500 1440 0 0 {name=l150 lab=clk_buf}
C {lab_pin.sym} 540 1410 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 540 1440 0 0 {name=l152 lab=vdd}
T {set pulse delay, minimum: about 110 ps in four pull-up} 560 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1440 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 0 {name=l153 lab=ck_d2}
C {lab_pin.sym} 820 1440 0 0 {name=l154 lab=ck_d1}
C {lab_pin.sym} 860 1470 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 860 1440 0 0 {name=l156 lab=vss}
T {set pulse delay, minimum: about 110 ps in four pull-down} 880 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1440 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1470 0 0 {name=l157 lab=ck_d2}
C {lab_pin.sym} 1140 1440 0 0 {name=l158 lab=ck_d1}
C {lab_pin.sym} 1180 1410 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1180 1440 0 0 {name=l160 lab=vdd}
T {set pulse delay, minimum: about 110 ps in four pull-up} 1200 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1440 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1410 0 0 {name=l161 lab=ck_d3}
C {lab_pin.sym} 1460 1440 0 0 {name=l162 lab=ck_d2}
C {lab_pin.sym} 1500 1470 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1500 1440 0 0 {name=l164 lab=vss}
T {set pulse delay, minimum: about 110 ps in four pull-down} 1520 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l165 lab=ck_d3}
C {lab_pin.sym} 1780 1440 0 0 {name=l166 lab=ck_d2}
C {lab_pin.sym} 1820 1410 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1820 1440 0 0 {name=l168 lab=vdd}
T {set pulse delay, minimum: about 110 ps in four pull-up} 1840 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1680 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l169 lab=ck_d4}
C {lab_pin.sym} 180 1680 0 0 {name=l170 lab=ck_d3}
C {lab_pin.sym} 220 1710 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 220 1680 0 0 {name=l172 lab=vss}
T {set pulse delay, minimum: about 110 ps in four pull-down} 240 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1680 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 0 {name=l173 lab=ck_d4}
C {lab_pin.sym} 500 1680 0 0 {name=l174 lab=ck_d3}
C {lab_pin.sym} 540 1650 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 540 1680 0 0 {name=l176 lab=vdd}
T {set pulse delay, minimum: about 110 ps in four pull-up} 560 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1680 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1650 0 0 {name=l177 lab=set_n}
C {lab_pin.sym} 820 1680 0 0 {name=l178 lab=ckn}
C {lab_pin.sym} 860 1710 0 0 {name=l179 lab=set_x1}
C {lab_pin.sym} 860 1680 0 0 {name=l180 lab=vss}
T {set NAND3 series pull-down, 3x width} 880 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1680 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1650 0 0 {name=l181 lab=set_x1}
C {lab_pin.sym} 1140 1680 0 0 {name=l182 lab=ck_d4}
C {lab_pin.sym} 1180 1710 0 0 {name=l183 lab=set_x2}
C {lab_pin.sym} 1180 1680 0 0 {name=l184 lab=vss}
T {set NAND3 series pull-down, 3x width} 1200 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1680 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1650 0 0 {name=l185 lab=set_x2}
C {lab_pin.sym} 1460 1680 0 0 {name=l186 lab=en_q}
C {lab_pin.sym} 1500 1710 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1500 1680 0 0 {name=l188 lab=vss}
T {set NAND3 series pull-down, 3x width} 1520 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1680 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 0 {name=l189 lab=set_n}
C {lab_pin.sym} 1780 1680 0 0 {name=l190 lab=ckn}
C {lab_pin.sym} 1820 1650 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1820 1680 0 0 {name=l192 lab=vdd}
T {set NAND3 pull-up} 1840 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1920 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1950 0 0 {name=l193 lab=set_n}
C {lab_pin.sym} 180 1920 0 0 {name=l194 lab=ck_d4}
C {lab_pin.sym} 220 1890 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 220 1920 0 0 {name=l196 lab=vdd}
T {set NAND3 pull-up} 240 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1920 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l197 lab=set_n}
C {lab_pin.sym} 500 1920 0 0 {name=l198 lab=en_q}
C {lab_pin.sym} 540 1890 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 540 1920 0 0 {name=l200 lab=vdd}
T {set NAND3 pull-up} 560 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=l201 lab=end_d1}
C {lab_pin.sym} 820 1920 0 0 {name=l202 lab=pulse_end}
C {lab_pin.sym} 860 1950 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 860 1920 0 0 {name=l204 lab=vss}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-down} 880 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1920 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1950 0 0 {name=l205 lab=end_d1}
C {lab_pin.sym} 1140 1920 0 0 {name=l206 lab=pulse_end}
C {lab_pin.sym} 1180 1890 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1180 1920 0 0 {name=l208 lab=vdd}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-up} 1200 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1920 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1890 0 0 {name=l209 lab=end_d2}
C {lab_pin.sym} 1460 1920 0 0 {name=l210 lab=end_d1}
C {lab_pin.sym} 1500 1950 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1500 1920 0 0 {name=l212 lab=vss}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-down} 1520 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1920 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 0 {name=l213 lab=end_d2}
C {lab_pin.sym} 1780 1920 0 0 {name=l214 lab=end_d1}
C {lab_pin.sym} 1820 1890 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1820 1920 0 0 {name=l216 lab=vdd}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-up} 1840 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2160 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=l217 lab=end_d3}
C {lab_pin.sym} 180 2160 0 0 {name=l218 lab=end_d2}
C {lab_pin.sym} 220 2190 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 220 2160 0 0 {name=l220 lab=vss}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-down} 240 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2160 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2190 0 0 {name=l221 lab=end_d3}
C {lab_pin.sym} 500 2160 0 0 {name=l222 lab=end_d2}
C {lab_pin.sym} 540 2130 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 540 2160 0 0 {name=l224 lab=vdd}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-up} 560 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2160 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2130 0 0 {name=l225 lab=end_d4}
C {lab_pin.sym} 820 2160 0 0 {name=l226 lab=end_d3}
C {lab_pin.sym} 860 2190 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 860 2160 0 0 {name=l228 lab=vss}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-down} 880 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2160 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2190 0 0 {name=l229 lab=end_d4}
C {lab_pin.sym} 1140 2160 0 0 {name=l230 lab=end_d3}
C {lab_pin.sym} 1180 2130 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1180 2160 0 0 {name=l232 lab=vdd}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-up} 1200 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2160 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2130 0 0 {name=l233 lab=end_d5}
C {lab_pin.sym} 1460 2160 0 0 {name=l234 lab=end_d4}
C {lab_pin.sym} 1500 2190 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1500 2160 0 0 {name=l236 lab=vss}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-down} 1520 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2160 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2190 0 0 {name=l237 lab=end_d5}
C {lab_pin.sym} 1780 2160 0 0 {name=l238 lab=end_d4}
C {lab_pin.sym} 1820 2130 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1820 2160 0 0 {name=l240 lab=vdd}
T {reset pulse delay, minimum: about 130 ps in five, twice the latch flip pull-up} 1840 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l241 lab=rst_n}
C {lab_pin.sym} 180 2400 0 0 {name=l242 lab=pulse_end}
C {lab_pin.sym} 220 2430 0 0 {name=l243 lab=rst_x}
C {lab_pin.sym} 220 2400 0 0 {name=l244 lab=vss}
T {reset pulse NAND2 series pull-down, 2x width} 240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l245 lab=rst_x}
C {lab_pin.sym} 500 2400 0 0 {name=l246 lab=end_d5}
C {lab_pin.sym} 540 2430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l248 lab=vss}
T {reset pulse NAND2 series pull-down, 2x width} 560 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2430 0 0 {name=l249 lab=rst_n}
C {lab_pin.sym} 820 2400 0 0 {name=l250 lab=pulse_end}
C {lab_pin.sym} 860 2370 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 860 2400 0 0 {name=l252 lab=vdd}
T {reset pulse NAND2 pull-up} 880 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2400 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2430 0 0 {name=l253 lab=rst_n}
C {lab_pin.sym} 1140 2400 0 0 {name=l254 lab=end_d5}
C {lab_pin.sym} 1180 2370 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l256 lab=vdd}
T {reset pulse NAND2 pull-up} 1200 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2400 0 0 {name=M65 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l257 lab=launch}
C {lab_pin.sym} 1460 2400 0 0 {name=l258 lab=set_n}
C {lab_pin.sym} 1500 2430 0 0 {name=l259 lab=launch_x}
C {lab_pin.sym} 1500 2400 0 0 {name=l260 lab=vss}
T {launch NAND2, drives a delay cell and the shaper like a delay cell output series pull-down, 2x width} 1520 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=M66 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l261 lab=launch_x}
C {lab_pin.sym} 1780 2400 0 0 {name=l262 lab=launch_n}
C {lab_pin.sym} 1820 2430 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=l264 lab=vss}
T {launch NAND2, drives a delay cell and the shaper like a delay cell output series pull-down, 2x width} 1840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2640 0 0 {name=M67 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l265 lab=launch}
C {lab_pin.sym} 180 2640 0 0 {name=l266 lab=set_n}
C {lab_pin.sym} 220 2610 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 220 2640 0 0 {name=l268 lab=vdd}
T {launch NAND2, drives a delay cell and the shaper like a delay cell output pull-up} 240 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2640 0 0 {name=M68 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2670 0 0 {name=l269 lab=launch}
C {lab_pin.sym} 500 2640 0 0 {name=l270 lab=launch_n}
C {lab_pin.sym} 540 2610 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 540 2640 0 0 {name=l272 lab=vdd}
T {launch NAND2, drives a delay cell and the shaper like a delay cell output pull-up} 560 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2640 0 0 {name=M69 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2610 0 0 {name=l273 lab=launch_n}
C {lab_pin.sym} 820 2640 0 0 {name=l274 lab=rst_n}
C {lab_pin.sym} 860 2670 0 0 {name=l275 lab=launch_nx}
C {lab_pin.sym} 860 2640 0 0 {name=l276 lab=vss}
T {latch NAND3 series pull-down, 3x width} 880 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2640 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2610 0 0 {name=l277 lab=launch_ny}
C {lab_pin.sym} 1140 2640 0 0 {name=l278 lab=launch}
C {lab_pin.sym} 1180 2670 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1180 2640 0 0 {name=l280 lab=vss}
T {latch NAND3 series pull-down, 3x width} 1200 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2640 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 0 {name=l281 lab=launch_n}
C {lab_pin.sym} 1460 2640 0 0 {name=l282 lab=rst_n}
C {lab_pin.sym} 1500 2610 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1500 2640 0 0 {name=l284 lab=vdd}
T {latch NAND3 pull-up} 1520 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2640 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 0 {name=l285 lab=launch_n}
C {lab_pin.sym} 1780 2640 0 0 {name=l286 lab=launch}
C {lab_pin.sym} 1820 2610 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 1820 2640 0 0 {name=l288 lab=vdd}
T {latch NAND3 pull-up} 1840 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2880 0 0 {name=M73 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2850 0 0 {name=l289 lab=clr_n}
C {lab_pin.sym} 180 2880 0 0 {name=l290 lab=ckn}
C {lab_pin.sym} 220 2910 0 0 {name=l291 lab=clr_x1}
C {lab_pin.sym} 220 2880 0 0 {name=l292 lab=vss}
T {clear NAND3 at a launching edge with the registered enable low, so no stored launch outlives an idle period series pull-down, 3x width} 240 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2880 0 0 {name=M74 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2850 0 0 {name=l293 lab=clr_x1}
C {lab_pin.sym} 500 2880 0 0 {name=l294 lab=ck_d4}
C {lab_pin.sym} 540 2910 0 0 {name=l295 lab=clr_x2}
C {lab_pin.sym} 540 2880 0 0 {name=l296 lab=vss}
T {clear NAND3 series pull-down, 3x width} 560 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2880 0 0 {name=M75 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2850 0 0 {name=l297 lab=clr_x2}
C {lab_pin.sym} 820 2880 0 0 {name=l298 lab=en_sf}
C {lab_pin.sym} 860 2910 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 860 2880 0 0 {name=l300 lab=vss}
T {clear NAND3 series pull-down, en_sf is the inverse of en_q, 3x width} 880 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2880 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2910 0 0 {name=l301 lab=clr_n}
C {lab_pin.sym} 1140 2880 0 0 {name=l302 lab=ckn}
C {lab_pin.sym} 1180 2850 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1180 2880 0 0 {name=l304 lab=vdd}
T {clear NAND3 pull-up} 1200 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2880 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2910 0 0 {name=l305 lab=clr_n}
C {lab_pin.sym} 1460 2880 0 0 {name=l306 lab=ck_d4}
C {lab_pin.sym} 1500 2850 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1500 2880 0 0 {name=l308 lab=vdd}
T {clear NAND3 pull-up} 1520 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2880 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2910 0 0 {name=l309 lab=clr_n}
C {lab_pin.sym} 1780 2880 0 0 {name=l310 lab=en_sf}
C {lab_pin.sym} 1820 2850 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1820 2880 0 0 {name=l312 lab=vdd}
T {clear NAND3 pull-up} 1840 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3120 0 0 {name=M79 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l313 lab=launch_ny}
C {lab_pin.sym} 180 3120 0 0 {name=l314 lab=clr_n}
C {lab_pin.sym} 220 3150 0 0 {name=l315 lab=launch_nx}
C {lab_pin.sym} 220 3120 0 0 {name=l316 lab=vss}
T {latch NAND3 series pull-down, 3x width} 240 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3120 0 0 {name=M80 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3150 0 0 {name=l317 lab=launch_n}
C {lab_pin.sym} 500 3120 0 0 {name=l318 lab=clr_n}
C {lab_pin.sym} 540 3090 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 540 3120 0 0 {name=l320 lab=vdd}
T {latch NAND3 pull-up} 560 3160 0 0 0.2 0.2 {}
