v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p_lf_p lab=lf_p}
C {ipin.sym} -400 -340 0 0 {name=p_lf_n lab=lf_n}
C {ipin.sym} -400 -320 0 0 {name=p_lo_p lab=lo_p}
C {ipin.sym} -400 -300 0 0 {name=p_lo_n lab=lo_n}
C {iopin.sym} -400 -280 0 0 {name=p_rf_p lab=rf_p}
C {iopin.sym} -400 -260 0 0 {name=p_rf_n lab=rf_n}
C {iopin.sym} -400 -240 0 0 {name=p_tail_a lab=tail_a}
C {iopin.sym} -400 -220 0 0 {name=p_tail_b lab=tail_b}
C {iopin.sym} -400 -200 0 0 {name=p_ib_mix lab=ib_mix}
C {ipin.sym} -400 -180 0 0 {name=p_mix_en lab=mix_en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib_mix}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_mix}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input diode, 20 uA} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MD1 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pref}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib_mix}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {x5: 100 uA so the tail gate slews in 1 ns} 230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=pref}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {PMOS diode} 430 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=nref}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {100 uA into the tail diode} 630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MB l=0.26u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=nref}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {tail diode, 1/16 of a tail} 830 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=nref}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=mix_en}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=ntail}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {enable pass} 1030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=ntail}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=mix_enb}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=vss}
T {tail gate pull-down when off} 30 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter, minimum size} 230 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 130 0 0 {name=l29 lab=mix_enb}
C {lab_pin.sym} 180 160 0 0 {name=l30 lab=mix_en}
C {lab_pin.sym} 220 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l34 lab=mix_en}
C {lab_pin.sym} 420 190 0 0 {name=l35 lab=mix_enb}
C {lab_pin.sym} 420 160 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MTA l=0.26u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l37 lab=tail_a}
C {lab_pin.sym} 580 160 0 0 {name=l38 lab=ntail}
C {lab_pin.sym} 620 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l40 lab=vss}
T {1.6 mA, 0.12 V compliance} 630 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MTB l=0.26u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l41 lab=tail_b}
C {lab_pin.sym} 780 160 0 0 {name=l42 lab=ntail}
C {lab_pin.sym} 820 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l44 lab=vss}
T {1.6 mA, 0.12 V compliance} 830 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=M1 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l45 lab=x_p}
C {lab_pin.sym} 980 160 0 0 {name=l46 lab=lf_p}
C {lab_pin.sym} 1020 190 0 0 {name=l47 lab=tail_a}
C {lab_pin.sym} 1020 160 0 0 {name=l48 lab=vss}
T {Vgs 0.6 V at 1.6 mA, about 100 fF of gate} 1030 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M2 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=x_n}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=lf_n}
C {lab_pin.sym} 20 350 0 0 {name=l51 lab=tail_b}
C {lab_pin.sym} 20 320 0 0 {name=l52 lab=vss}
T {Vgs 0.6 V at 1.6 mA, about 100 fF of gate} 30 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=RDEG w=4u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 290 0 0 {name=l53 lab=tail_a}
C {lab_pin.sym} 200 350 0 0 {name=l54 lab=tail_b}
T {200 ohm: i of 0.9 mA for 0.3 V lobes} 230 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l55 lab=rf_p}
C {lab_pin.sym} 380 320 0 0 {name=l56 lab=lo_p}
C {lab_pin.sym} 420 350 0 0 {name=l57 lab=x_p}
C {lab_pin.sym} 420 320 0 0 {name=l58 lab=vss}
T {quad source 0.6 V at an LO crossing} 430 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=M4 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M3, quad is matched} 630 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 290 0 0 {name=l59 lab=rf_n}
C {lab_pin.sym} 580 320 0 0 {name=l60 lab=lo_n}
C {lab_pin.sym} 620 350 0 0 {name=l61 lab=x_p}
C {lab_pin.sym} 620 320 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=M5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M3} 830 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 290 0 0 {name=l63 lab=rf_p}
C {lab_pin.sym} 780 320 0 0 {name=l64 lab=lo_n}
C {lab_pin.sym} 820 350 0 0 {name=l65 lab=x_n}
C {lab_pin.sym} 820 320 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=M6 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M3} 1030 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 290 0 0 {name=l67 lab=rf_n}
C {lab_pin.sym} 980 320 0 0 {name=l68 lab=lo_p}
C {lab_pin.sym} 1020 350 0 0 {name=l69 lab=x_n}
C {lab_pin.sym} 1020 320 0 0 {name=l70 lab=vss}
