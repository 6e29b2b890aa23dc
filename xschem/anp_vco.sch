v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=ind_p}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ind_n}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vtune}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vco_en}
C {ipin.sym} -300 240 0 0 {name=p7 lab=ib_vco}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ind_p}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ind_n}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {2 um fingers, gm/Id 12 at 1 mA, small-signal loop gain 2.5} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=ind_n}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=ind_p}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vss}
T {matches M1} 580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MV1 l=0.13u w=660u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=vtune}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=ind_p}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vtune}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {1.0 to 0.55 pF over vtune, 70% of the tank at 4.8 GHz} 1000 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MV2 l=0.13u w=660u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=vtune}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=ind_n}
C {lab_pin.sym} 1480 30 0 0 {name=l15 lab=vtune}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vss}
T {matches MV1} 1420 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MK l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l17 lab=ind_p}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=pulse}
C {lab_pin.sym} 1900 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=vss}
T {kick, 6 mA mean from ind_p over the pulse} 1840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MK2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=ind_n}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=vss}
T {dummy of MK, keeps the tank balanced} 2260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MT l=0.2u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=tgate}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vss}
T {20x MTD for a 2 mA tail} 160 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MTD l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l29 lab=tgate}
C {lab_pin.sym} 600 200 0 0 {name=l30 lab=tgate}
C {lab_pin.sym} 640 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 640 200 0 0 {name=l32 lab=vss}
T {100 uA diode, the tail gate recovers in 0.2 ns} 580 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l33 lab=tgate}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 1060 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l36 lab=vss}
T {holds the tail off while disabled} 1000 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 200 0 0 {name=MPRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1440 200 0 0 {name=l38 lab=pulse_b}
C {lab_pin.sym} 1480 230 0 0 {name=l39 lab=tgate}
C {lab_pin.sym} 1480 200 0 0 {name=l40 lab=vdd}
T {one pulse brings the tail gate to its bias} 1420 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 200 0 0 {name=MD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l41 lab=ib_vco}
C {lab_pin.sym} 1860 200 0 0 {name=l42 lab=ib_vco}
C {lab_pin.sym} 1900 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1900 200 0 0 {name=l44 lab=vss}
T {20 uA input diode, pin near 0.54 V} 1840 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MX l=0.5u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l45 lab=xs}
C {lab_pin.sym} 2280 200 0 0 {name=l46 lab=ib_vco}
C {lab_pin.sym} 2320 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l48 lab=vss}
T {5x MD for 100 uA} 2260 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=ME l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=pd}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=en_buf}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=xs}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vss}
T {cuts the 100 uA while disabled} 160 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=MPD l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 600 400 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 640 430 0 0 {name=l55 lab=pd}
C {lab_pin.sym} 640 400 0 0 {name=l56 lab=vdd}
T {100 uA mirror, L 0.5 um for matching} 580 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MPM l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1060 430 0 0 {name=l59 lab=tgate}
C {lab_pin.sym} 1060 400 0 0 {name=l60 lab=vdd}
T {matches MPD} 1000 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1440 400 0 0 {name=l62 lab=vco_en}
C {lab_pin.sym} 1480 430 0 0 {name=l63 lab=enb}
C {lab_pin.sym} 1480 400 0 0 {name=l64 lab=vdd}
T {small input load} 1420 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 400 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 1860 400 0 0 {name=l66 lab=vco_en}
C {lab_pin.sym} 1900 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1900 400 0 0 {name=l68 lab=vss}
T {small input load} 1840 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2280 400 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 2320 430 0 0 {name=l71 lab=en_buf}
C {lab_pin.sym} 2320 400 0 0 {name=l72 lab=vdd}
T {drives the chain, NAND and ME} 2260 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=en_buf}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
T {drives the chain, NAND and ME} 160 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=MD1P l=0.16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 600 600 0 0 {name=l78 lab=en_buf}
C {lab_pin.sym} 640 630 0 0 {name=l79 lab=d1}
C {lab_pin.sym} 640 600 0 0 {name=l80 lab=vdd}
T {L 0.16 um, three stages set the 200 ps pulse} 580 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MD1N l=0.16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l81 lab=d1}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=en_buf}
C {lab_pin.sym} 1060 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l84 lab=vss}
T {L 0.16 um, three stages set the 200 ps pulse} 1000 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 600 0 0 {name=MD2P l=0.16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1440 600 0 0 {name=l86 lab=d1}
C {lab_pin.sym} 1480 630 0 0 {name=l87 lab=d2}
C {lab_pin.sym} 1480 600 0 0 {name=l88 lab=vdd}
T {L 0.16 um, three stages set the 200 ps pulse} 1420 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 600 0 0 {name=MD2N l=0.16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l89 lab=d2}
C {lab_pin.sym} 1860 600 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 1900 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1900 600 0 0 {name=l92 lab=vss}
T {L 0.16 um, three stages set the 200 ps pulse} 1840 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MD3P l=0.16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2280 600 0 0 {name=l94 lab=d2}
C {lab_pin.sym} 2320 630 0 0 {name=l95 lab=d3}
C {lab_pin.sym} 2320 600 0 0 {name=l96 lab=vdd}
T {L 0.16 um, three stages set the 200 ps pulse} 2260 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MD3N l=0.16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l97 lab=d3}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=d2}
C {lab_pin.sym} 220 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=vss}
T {L 0.16 um, three stages set the 200 ps pulse} 160 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 800 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 600 800 0 0 {name=l102 lab=en_buf}
C {lab_pin.sym} 640 830 0 0 {name=l103 lab=pulse_n}
C {lab_pin.sym} 640 800 0 0 {name=l104 lab=vdd}
T {NAND, stacked NMOS doubled} 580 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l106 lab=d3}
C {lab_pin.sym} 1060 830 0 0 {name=l107 lab=pulse_n}
C {lab_pin.sym} 1060 800 0 0 {name=l108 lab=vdd}
T {NAND, stacked NMOS doubled} 1000 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 800 0 0 {name=MNN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 0 {name=l109 lab=pulse_n}
C {lab_pin.sym} 1440 800 0 0 {name=l110 lab=en_buf}
C {lab_pin.sym} 1480 830 0 0 {name=l111 lab=stack}
C {lab_pin.sym} 1480 800 0 0 {name=l112 lab=vss}
T {NAND, stacked NMOS doubled} 1420 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=MNN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 0 {name=l113 lab=stack}
C {lab_pin.sym} 1860 800 0 0 {name=l114 lab=d3}
C {lab_pin.sym} 1900 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1900 800 0 0 {name=l116 lab=vss}
T {NAND, stacked NMOS doubled} 1840 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=MPP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2280 800 0 0 {name=l118 lab=pulse_n}
C {lab_pin.sym} 2320 830 0 0 {name=l119 lab=pulse}
C {lab_pin.sym} 2320 800 0 0 {name=l120 lab=vdd}
T {sized for a sharp kick edge} 2260 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l121 lab=pulse}
C {lab_pin.sym} 180 1000 0 0 {name=l122 lab=pulse_n}
C {lab_pin.sym} 220 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l124 lab=vss}
T {ends the kick} 160 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 600 1000 0 0 {name=l126 lab=pulse}
C {lab_pin.sym} 640 1030 0 0 {name=l127 lab=pulse_b}
C {lab_pin.sym} 640 1000 0 0 {name=l128 lab=vdd}
T {drives MPRE} 580 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l129 lab=pulse_b}
C {lab_pin.sym} 1020 1000 0 0 {name=l130 lab=pulse}
C {lab_pin.sym} 1060 1030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l132 lab=vss}
T {drives MPRE} 1000 1050 0 0 0.15 0.15 {}
