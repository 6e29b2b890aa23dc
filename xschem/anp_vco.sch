v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable and kick pulse} -2400 -760 0 0 0.4 0.4 {}
T {Bias and tail} -300 -760 0 0 0.4 0.4 {}
T {Cross-coupled core} 560 -760 0 0 0.4 0.4 {}
N -2440 -600 1320 -600 {lab=vdd}
N -2440 200 1320 200 {lab=vss}
C {iopin.sym} -2440 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2440 200 0 1 {name=p2 lab=vss}
C {iopin.sym} 800 -480 0 1 {name=p3 lab=ind_p}
C {iopin.sym} 1080 -480 0 0 {name=p4 lab=ind_n}
C {ipin.sym} 900 -540 0 0 {name=p5 lab=vtune}
C {ipin.sym} -2400 -130 0 0 {name=p6 lab=vco_en}
C {ipin.sym} -300 40 0 0 {name=p7 lab=ib_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -60 0 1 {name=M1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -60 0 0 {name=l1 lab=vss}
T {2 um fingers, gm/Id 12 at 1 mA, small-signal loop gain 2.5} 690 20 0 0 0.15 0.15 {}
N 800 -90 800 -300 {lab=ind_p}
N 800 -300 800 -480 {lab=ind_p}
N 800 -30 800 0 {lab=tail}
N 800 0 1080 0 {lab=tail}
N 840 -60 840 -130 {lab=ind_n}
N 840 -130 1080 -130 {lab=ind_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -60 0 0 {name=M2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -60 0 1 {name=l2 lab=vss}
T {matches M1} 1100 -40 0 0 0.15 0.15 {}
N 1080 -90 1080 -300 {lab=ind_n}
N 1080 -300 1080 -480 {lab=ind_n}
N 1080 -30 1080 0 {lab=tail}
N 1040 -60 1040 -170 {lab=ind_p}
N 1040 -170 800 -170 {lab=ind_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -300 0 0 {name=MV1 l=0.13u w=660u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -300 0 1 {name=l3 lab=vss}
T {1.0 to 0.55 pF over vtune, 70% of the tank at 4.8 GHz} 540 -370 0 0 0.15 0.15 {}
N 840 -330 1040 -330 {lab=vtune}
N 840 -270 1040 -270 {lab=vtune}
N 940 -330 940 -270 {lab=vtune}
N 940 -540 940 -330 {lab=vtune}
N 900 -540 940 -540 {lab=vtune}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -300 0 1 {name=MV2 l=0.13u w=660u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -300 0 0 {name=l4 lab=vss}
T {matches MV1} 1100 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -210 0 0 {name=MK l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -210 0 0 {name=l5 lab=pulse}
C {lab_pin.sym} 680 -210 0 1 {name=l6 lab=vss}
T {kick, 6 mA mean from ind_p over the pulse} 470 -290 0 0 0.15 0.15 {}
N 600 -210 640 -210 {lab=pulse}
N 680 -240 800 -240 {lab=ind_p}
N 680 -180 680 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -210 0 1 {name=MK2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -210 0 0 {name=l7 lab=vss}
T {dummy of MK, keeps the tank balanced} 1160 -300 0 0 0.15 0.15 {}
N 1080 -240 1200 -240 {lab=ind_n}
N 1200 -180 1200 200 {lab=vss}
N 1240 -210 1280 -210 {lab=vss}
N 1280 -210 1280 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 0 {name=MT l=0.2u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 100 0 0 {name=l8 lab=tgate}
C {lab_pin.sym} 940 100 0 1 {name=l9 lab=vss}
T {20x MTD for a 2 mA tail} 980 60 0 0 0.15 0.15 {}
N 860 100 900 100 {lab=tgate}
N 940 0 940 70 {lab=tail}
N 940 130 940 200 {lab=vss}
C {lab_wire.sym} 940 40 0 1 {name=l10 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 0 {name=MTD l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 100 0 1 {name=l11 lab=vss}
T {100 uA diode, the tail gate recovers in 0.2 ns} 180 130 0 0 0.15 0.15 {}
N 160 -270 160 70 {lab=tgate}
N 120 100 120 40 {lab=tgate}
N 120 40 160 40 {lab=tgate}
N 160 130 160 200 {lab=vss}
N 160 -130 400 -130 {lab=tgate}
C {lab_wire.sym} 280 -130 0 0 {name=l12 sig_type=std_logic lab=tgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=MO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 400 100 0 1 {name=l14 lab=vss}
T {holds the tail off while disabled} 420 130 0 0 0.15 0.15 {}
N 320 100 360 100 {lab=enb}
N 400 -270 400 70 {lab=tgate}
N 400 130 400 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=MPRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -300 0 0 {name=l15 lab=pulse_b}
C {lab_pin.sym} 400 -300 0 1 {name=l16 lab=vdd}
T {one pulse brings the tail gate to its bias} 420 -260 0 0 0.15 0.15 {}
N 320 -300 360 -300 {lab=pulse_b}
N 400 -330 400 -600 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 100 0 1 {name=MD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 100 0 0 {name=l17 lab=vss}
T {20 uA input diode, pin near 0.54 V} -300 130 0 0 0.15 0.15 {}
N -300 40 -180 40 {lab=ib_vco}
N -180 40 -180 70 {lab=ib_vco}
N -180 40 -100 40 {lab=ib_vco}
N -100 40 -100 100 {lab=ib_vco}
N -140 100 -40 100 {lab=ib_vco}
N -180 130 -180 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=MX l=0.5u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 100 0 1 {name=l18 lab=vss}
T {5x MD for 100 uA} 10 130 0 0 0.15 0.15 {}
N 0 10 0 70 {lab=xs}
N 0 130 0 200 {lab=vss}
C {lab_wire.sym} 0 40 0 1 {name=l19 sig_type=std_logic lab=xs}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -20 0 0 {name=ME l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -20 0 0 {name=l20 lab=en_buf}
C {lab_pin.sym} 0 -20 0 1 {name=l21 lab=vss}
T {cuts the 100 uA while disabled} 30 -60 0 0 0.15 0.15 {}
N -80 -20 -40 -20 {lab=en_buf}
N 0 -270 0 -50 {lab=pd}
C {lab_wire.sym} 0 -150 0 0 {name=l22 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -300 0 1 {name=MPD l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -300 0 0 {name=l23 lab=vdd}
T {100 uA mirror, L 0.5 um for matching} -120 -400 0 0 0.15 0.15 {}
N 0 -330 0 -600 {lab=vdd}
N 40 -300 120 -300 {lab=pd}
N 80 -300 80 -240 {lab=pd}
N 80 -240 0 -240 {lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=MPM l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -300 0 1 {name=l24 lab=vdd}
T {matches MPD} 180 -400 0 0 0.15 0.15 {}
N 160 -330 160 -600 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -2300 -200 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2280 -200 0 1 {name=l25 lab=vdd}
T {small input load} -2250 -250 0 0 0.15 0.15 {}
N -2280 -230 -2280 -600 {lab=vdd}
N -2280 -170 -2280 -90 {lab=enb}
N -2320 -200 -2320 -60 {lab=vco_en}
N -2400 -130 -2320 -130 {lab=vco_en}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 -60 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2280 -60 0 1 {name=l26 lab=vss}
T {small input load} -2250 -20 0 0 0.15 0.15 {}
N -2280 -30 -2280 200 {lab=vss}
N -2280 -130 -2080 -130 {lab=enb}
C {lab_wire.sym} -2180 -130 0 0 {name=l27 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -2060 -200 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2040 -200 0 1 {name=l28 lab=vdd}
T {drives the chain, NAND and ME} -2010 -250 0 0 0.15 0.15 {}
N -2040 -230 -2040 -600 {lab=vdd}
N -2040 -170 -2040 -90 {lab=en_buf}
N -2080 -200 -2080 -60 {lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} -2060 -60 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2040 -60 0 1 {name=l29 lab=vss}
T {drives the chain, NAND and ME} -2010 -20 0 0 0.15 0.15 {}
N -2040 -30 -2040 200 {lab=vss}
N -2040 -130 -1840 -130 {lab=en_buf}
C {lab_wire.sym} -1990 -130 0 0 {name=l30 sig_type=std_logic lab=en_buf}
N -1940 -130 -1940 -280 {lab=en_buf}
N -1940 -280 -1180 -280 {lab=en_buf}
N -1180 -280 -1180 -130 {lab=en_buf}
N -1180 -130 -1160 -130 {lab=en_buf}
C {sg13g2_pr/sg13_lv_pmos.sym} -1820 -200 0 0 {name=MD1P l=0.16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1800 -200 0 1 {name=l31 lab=vdd}
T {L 0.16 um, three stages set the 200 ps pulse} -1770 -250 0 0 0.15 0.15 {}
N -1800 -230 -1800 -600 {lab=vdd}
N -1800 -170 -1800 -90 {lab=d1}
N -1840 -200 -1840 -60 {lab=en_buf}
C {sg13g2_pr/sg13_lv_nmos.sym} -1820 -60 0 0 {name=MD1N l=0.16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1800 -60 0 1 {name=l32 lab=vss}
T {L 0.16 um, three stages set the 200 ps pulse} -1770 -20 0 0 0.15 0.15 {}
N -1800 -30 -1800 200 {lab=vss}
N -1800 -130 -1600 -130 {lab=d1}
C {lab_wire.sym} -1700 -130 0 0 {name=l33 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1580 -200 0 0 {name=MD2P l=0.16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1560 -200 0 1 {name=l34 lab=vdd}
T {L 0.16 um, three stages set the 200 ps pulse} -1530 -250 0 0 0.15 0.15 {}
N -1560 -230 -1560 -600 {lab=vdd}
N -1560 -170 -1560 -90 {lab=d2}
N -1600 -200 -1600 -60 {lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1580 -60 0 0 {name=MD2N l=0.16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1560 -60 0 1 {name=l35 lab=vss}
T {L 0.16 um, three stages set the 200 ps pulse} -1530 -20 0 0 0.15 0.15 {}
N -1560 -30 -1560 200 {lab=vss}
N -1560 -130 -1360 -130 {lab=d2}
C {lab_wire.sym} -1460 -130 0 0 {name=l36 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 -200 0 0 {name=MD3P l=0.16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -200 0 1 {name=l37 lab=vdd}
T {L 0.16 um, three stages set the 200 ps pulse} -1290 -250 0 0 0.15 0.15 {}
N -1320 -230 -1320 -600 {lab=vdd}
N -1320 -170 -1320 -90 {lab=d3}
N -1360 -200 -1360 -60 {lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} -1340 -60 0 0 {name=MD3N l=0.16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 -60 0 1 {name=l38 lab=vss}
T {L 0.16 um, three stages set the 200 ps pulse} -1290 -20 0 0 0.15 0.15 {}
N -1320 -30 -1320 200 {lab=vss}
N -1320 -130 -1240 -130 {lab=d3}
N -1240 -130 -1240 120 {lab=d3}
N -1240 60 -1160 60 {lab=d3}
N -1240 120 -900 120 {lab=d3}
N -900 120 -900 -200 {lab=d3}
C {lab_wire.sym} -1240 0 0 0 {name=l39 sig_type=std_logic lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 -200 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -200 0 1 {name=l40 lab=vdd}
T {NAND, stacked NMOS doubled} -1110 -260 0 0 0.15 0.15 {}
N -1120 -230 -1120 -600 {lab=vdd}
N -1120 -170 -940 -170 {lab=pulse_n}
N -1120 -170 -1120 -90 {lab=pulse_n}
N -1160 -200 -1160 -60 {lab=en_buf}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -200 0 1 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -940 -200 0 0 {name=l41 lab=vdd}
T {NAND, stacked NMOS doubled} -890 -260 0 0 0.15 0.15 {}
N -940 -230 -940 -600 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 -60 0 0 {name=MNN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 -60 0 1 {name=l42 lab=vss}
T {NAND, stacked NMOS doubled} -1090 -40 0 0 0.15 0.15 {}
N -1120 -30 -1120 30 {lab=stack}
C {lab_wire.sym} -1120 0 0 1 {name=l43 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 60 0 0 {name=MNN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 60 0 1 {name=l44 lab=vss}
T {NAND, stacked NMOS doubled} -1090 130 0 0 0.15 0.15 {}
N -1120 90 -1120 200 {lab=vss}
N -1120 -130 -760 -130 {lab=pulse_n}
C {lab_wire.sym} -820 -130 0 0 {name=l45 sig_type=std_logic lab=pulse_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -200 0 0 {name=MPP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -200 0 1 {name=l46 lab=vdd}
T {sized for a sharp kick edge} -690 -250 0 0 0.15 0.15 {}
N -720 -230 -720 -600 {lab=vdd}
N -720 -170 -720 -90 {lab=pulse}
N -760 -200 -760 -60 {lab=pulse_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -60 0 0 {name=MPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -60 0 1 {name=l47 lab=vss}
T {ends the kick} -690 -20 0 0 0.15 0.15 {}
N -720 -30 -720 200 {lab=vss}
N -720 -130 -520 -130 {lab=pulse}
C {lab_wire.sym} -620 -130 0 0 {name=l48 sig_type=std_logic lab=pulse}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -200 0 1 {name=l49 lab=vdd}
T {drives MPRE} -450 -250 0 0 0.15 0.15 {}
N -480 -230 -480 -600 {lab=vdd}
N -480 -170 -480 -90 {lab=pulse_b}
N -520 -200 -520 -60 {lab=pulse}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -60 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -60 0 1 {name=l50 lab=vss}
T {drives MPRE} -450 -20 0 0 0.15 0.15 {}
N -480 -30 -480 200 {lab=vss}
N -480 -130 -400 -130 {lab=pulse_b}
C {lab_wire.sym} -440 -130 0 0 {name=l51 sig_type=std_logic lab=pulse_b}
