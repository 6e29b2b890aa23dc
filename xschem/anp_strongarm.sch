v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -400 0 0 {name=p6 lab=out}
T {latch} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M5 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 -630 0 0 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=vddd}
T {8 um2: about 0.09 of its mismatch reaches the input} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -600 0 0 {name=M6 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -570 0 0 {name=l5 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 240 -600 0 0 {name=l6 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 280 -630 0 0 {name=l7 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 -600 0 0 {name=l8 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=M3 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l9 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 -440 0 0 {name=l10 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 -410 0 0 {name=l11 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 20 -440 0 0 {name=l12 sig_type=std_logic lab=vss}
T {16 um2: about 0.22 of its mismatch reaches the input} 40 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -440 0 0 {name=M4 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -470 0 0 {name=l13 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 240 -440 0 0 {name=l14 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 280 -410 0 0 {name=l15 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 280 -440 0 0 {name=l16 sig_type=std_logic lab=vss}
T {reset} 520 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -600 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -570 0 0 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 500 -600 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 -630 0 0 {name=l19 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 540 -600 0 0 {name=l20 sig_type=std_logic lab=vddd}
T {precharge well inside the 6 ns low phase of cmp_clk} 560 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -600 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -570 0 0 {name=l21 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 760 -600 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 -630 0 0 {name=l23 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 800 -600 0 0 {name=l24 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -570 0 0 {name=l25 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1020 -600 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 -630 0 0 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1060 -600 0 0 {name=l28 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -570 0 0 {name=l29 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1280 -600 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 -630 0 0 {name=l31 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1320 -600 0 0 {name=l32 sig_type=std_logic lab=vddd}
T {input pair} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=M1 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 0 {name=l33 sig_type=std_logic lab=x_n}
C {lab_pin.sym} -20 -220 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -190 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {100 um2 per side: 0.55 mV sigma; wide and short for gm/I} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -220 0 0 {name=M2 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=l37 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 240 -220 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 -190 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -220 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -60 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 -90 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 110 -60 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 150 -30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 -60 0 0 {name=l44 sig_type=std_logic lab=vss}
T {narrow tail keeps the pair near weak inversion} 170 -110 0 0 0.2 0.2 {}
T {output buffers and NOR set-reset latch} 520 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -220 0 0 {name=M11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -190 0 0 {name=l45 sig_type=std_logic lab=set}
C {lab_pin.sym} 500 -220 0 0 {name=l46 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 540 -250 0 0 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 540 -220 0 0 {name=l48 sig_type=std_logic lab=vddd}
T {equal loads on out_n and out_p, low threshold ignores their common dip} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -90 0 0 {name=l49 sig_type=std_logic lab=set}
C {lab_pin.sym} 500 -60 0 0 {name=l50 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 540 -30 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -60 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -220 0 0 {name=M13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -190 0 0 {name=l53 sig_type=std_logic lab=reset}
C {lab_pin.sym} 760 -220 0 0 {name=l54 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 800 -250 0 0 {name=l55 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 800 -220 0 0 {name=l56 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -60 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -90 0 0 {name=l57 sig_type=std_logic lab=reset}
C {lab_pin.sym} 760 -60 0 0 {name=l58 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 800 -30 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -60 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -220 0 0 {name=M151 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -190 0 0 {name=l61 sig_type=std_logic lab=st_a}
C {lab_pin.sym} 1020 -220 0 0 {name=l62 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1060 -250 0 0 {name=l63 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1060 -220 0 0 {name=l64 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -60 0 0 {name=M152 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -60 0 0 {name=l66 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1060 -90 0 0 {name=l67 sig_type=std_logic lab=st_a}
C {lab_pin.sym} 1060 -60 0 0 {name=l68 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=M153 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 -220 0 0 {name=l70 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1320 -190 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -220 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=M154 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 -60 0 0 {name=l74 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1320 -30 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -60 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -220 0 0 {name=M161 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -190 0 0 {name=l77 sig_type=std_logic lab=st_b}
C {lab_pin.sym} 1540 -220 0 0 {name=l78 sig_type=std_logic lab=set}
C {lab_pin.sym} 1580 -250 0 0 {name=l79 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1580 -220 0 0 {name=l80 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -60 0 0 {name=M162 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l81 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1540 -60 0 0 {name=l82 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 -90 0 0 {name=l83 sig_type=std_logic lab=st_b}
C {lab_pin.sym} 1580 -60 0 0 {name=l84 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -220 0 0 {name=M163 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -250 0 0 {name=l85 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1800 -220 0 0 {name=l86 sig_type=std_logic lab=set}
C {lab_pin.sym} 1840 -190 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -220 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -60 0 0 {name=M164 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -90 0 0 {name=l89 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1800 -60 0 0 {name=l90 sig_type=std_logic lab=out}
C {lab_pin.sym} 1840 -30 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -60 0 0 {name=l92 sig_type=std_logic lab=vss}
