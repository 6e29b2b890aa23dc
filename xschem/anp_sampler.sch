v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=rf_p}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=rf_n}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=lo_p}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=lo_n}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=hold_en}
C {opin.sym} -400 -320 0 0 {name=p8 lab=hold_p}
C {opin.sym} -400 -280 0 0 {name=p9 lab=hold_n}
T {rf coupling} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=C1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l1 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 0 -570 0 0 {name=l2 sig_type=std_logic lab=s_p}
T {1.2 pF: well above the sampling node parasitics} 20 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -600 0 0 {name=C2 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -630 0 0 {name=l3 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 520 -570 0 0 {name=l4 sig_type=std_logic lab=s_n}
T {bias at 0.42 vdd} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=R1 w=0.5e-6 l=135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -350 0 0 {name=l6 sig_type=std_logic lab=s_p}
T {69 k over 50 k: 29 k to 0.5 V, 10 uA a side} 20 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -380 0 0 {name=R2 w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -410 0 0 {name=l7 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 260 -350 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 -380 0 0 {name=R3 w=0.5e-6 l=135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -410 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -350 0 0 {name=l10 sig_type=std_logic lab=s_n}
C {sg13g2_pr/rppd.sym} 780 -380 0 0 {name=R4 w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -410 0 0 {name=l11 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 780 -350 0 0 {name=l12 sig_type=std_logic lab=vss}
T {commutating switches, gates as the quad} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l13 sig_type=std_logic lab=d_p}
C {lab_pin.sym} -20 -150 0 0 {name=l14 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 20 -120 0 0 {name=l15 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 20 -150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4 um: about 270 ohm at the LO peak at tt. Both phases conduct near the crossing and short the primary there, so wider switches load it} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -150 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -180 0 0 {name=l17 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 240 -150 0 0 {name=l18 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 280 -120 0 0 {name=l19 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 280 -150 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -150 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l21 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 500 -150 0 0 {name=l22 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 540 -120 0 0 {name=l23 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 540 -150 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -150 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l25 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 760 -150 0 0 {name=l26 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 800 -120 0 0 {name=l27 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 800 -150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {hold gates} 0 -30 0 0 0.3 0.3 {}
T {equaliser, shorts the hold while hold_en is low} 1040 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 330 0 0 {name=M11 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 300 0 0 {name=l57 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 1020 330 0 0 {name=l58 sig_type=std_logic lab=hold_en_b}
C {lab_pin.sym} 1060 360 0 0 {name=l59 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1060 330 0 0 {name=l60 sig_type=std_logic lab=vss}
T {clears the comparator's kickback within the first clock cycle of a step} 1060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M5 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l29 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} -20 80 0 0 {name=l30 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 20 110 0 0 {name=l31 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 20 80 0 0 {name=l32 sig_type=std_logic lab=vss}
T {NMOS alone, 215 ohm at slow, where a gate at vdd/2 had 2 k. 64 um has less drain area than a gate} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 80 0 0 {name=M7 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 50 0 0 {name=l37 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 500 80 0 0 {name=l38 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 540 110 0 0 {name=l39 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 540 80 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l45 sig_type=std_logic lab=hold_en_b}
C {lab_pin.sym} 1020 0 0 0 {name=l46 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 1060 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 140 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 110 0 0 {name=l49 sig_type=std_logic lab=hold_en_b}
C {lab_pin.sym} 1020 140 0 0 {name=l50 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 1060 170 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l52 sig_type=std_logic lab=vss}
T {hold capacitors} 0 230 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 330 0 0 {name=C3 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 300 0 0 {name=l53 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 0 360 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2.05 pF, with about 1.5 pF of comparator input: swamps the kickback} 20 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 330 0 0 {name=C4 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 300 0 0 {name=l55 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 520 360 0 0 {name=l56 sig_type=std_logic lab=vss}
