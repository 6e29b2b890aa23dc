v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -960 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -700 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 -500 0 1 {name=p3 lab=vddd}
C {ipin.sym} -120 2070 0 0 {name=p4 lab=trim4}
C {ipin.sym} -120 1470 0 0 {name=p5 lab=trim3}
C {ipin.sym} -120 870 0 0 {name=p6 lab=trim2}
C {ipin.sym} -120 270 0 0 {name=p7 lab=trim1}
C {ipin.sym} -120 -330 0 0 {name=p8 lab=trim0}
C {ipin.sym} -120 2870 0 0 {name=p9 lab=half}
C {iopin.sym} 460 -420 0 1 {name=p10 lab=tail_a}
C {iopin.sym} 620 -420 0 0 {name=p11 lab=tail_b}
C {iopin.sym} -120 -880 0 1 {name=p12 lab=ib_dac}
T {reference} -200 -1060 0 0 0.3 0.3 {}
N -200 -700 300 -700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -820 0 0 {name=M0 l=6u w=26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -820 0 1 {name=l1 sig_type=std_logic lab=vss}
T {26 um/6 um: a unit of two 8 um/3 um devices gives 24 uA} 80 -850 0 0 0.2 0.2 {}
N -120 -880 -20 -880 {lab=ib_dac}
N -20 -880 20 -880 {lab=ib_dac}
N 20 -880 20 -850 {lab=ib_dac}
N -20 -880 -20 -820 {lab=ib_dac}
N 20 -790 20 -700 {lab=vss}
T {bit 0, 1 unit} 300 -560 0 0 0.3 0.3 {}
N -200 -500 260 -500 {lab=vddd}
N -200 -100 900 -100 {lab=vss}
C {lab_pin.sym} -200 -100 0 0 {name=l100 sig_type=std_logic lab=vss}
N -120 -330 -20 -330 {lab=trim0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -400 0 1 {name=l101 sig_type=std_logic lab=vddd}
N 20 -430 20 -500 {lab=vddd}
N 20 -370 20 -290 {lab=bit0_b}
N -20 -400 -20 -260 {lab=trim0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MN0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -260 0 1 {name=l102 sig_type=std_logic lab=vss}
N 20 -230 20 -100 {lab=vss}
N 20 -330 180 -330 {lab=bit0_b}
C {lab_wire.sym} 60 -330 0 0 {name=l103 sig_type=std_logic lab=bit0_b}
N 100 -330 100 -460 {lab=bit0_b}
N 100 -460 580 -460 {lab=bit0_b}
N 580 -460 580 -330 {lab=bit0_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -400 0 1 {name=l104 sig_type=std_logic lab=vddd}
N 220 -430 220 -500 {lab=vddd}
N 220 -370 220 -290 {lab=bit0}
N 180 -400 180 -260 {lab=bit0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=MN0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -260 0 1 {name=l105 sig_type=std_logic lab=vss}
N 220 -230 220 -100 {lab=vss}
N 220 -330 420 -330 {lab=bit0}
C {lab_wire.sym} 320 -330 0 0 {name=l106 sig_type=std_logic lab=bit0}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -330 0 0 {name=MA0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -330 0 1 {name=l107 sig_type=std_logic lab=vss}
T {4 um per unit: a few mV of drop at 24 uA} 400 -250 0 0 0.2 0.2 {}
N 460 -360 460 -420 {lab=tail_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -330 0 0 {name=MB0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l108 sig_type=std_logic lab=vss}
N 620 -360 620 -420 {lab=tail_b}
N 460 -300 620 -300 {lab=drain0}
N 540 -300 540 -260 {lab=drain0}
N 540 -260 900 -260 {lab=drain0}
C {lab_wire.sym} 700 -260 0 0 {name=l109 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 720 -300 0 0 {name=l110 sig_type=std_logic lab=ib_dac}
N 720 -300 840 -300 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 1 {name=MU0_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l111 sig_type=std_logic lab=vss}
T {W/L four times the diode share, 24 um2 for matching} 1000 -230 0 0 0.2 0.2 {}
N 780 -230 780 -260 {lab=drain0}
N 780 -170 780 -100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=MU0_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -200 0 1 {name=l112 sig_type=std_logic lab=vss}
N 900 -230 900 -260 {lab=drain0}
N 900 -170 900 -100 {lab=vss}
N 820 -200 860 -200 {lab=ib_dac}
N 840 -200 840 -300 {lab=ib_dac}
T {two half-unit devices per unit} 1000 -190 0 0 0.2 0.2 {}
T {bit 1, 2 units} 300 40 0 0 0.3 0.3 {}
N -200 100 260 100 {lab=vddd}
C {lab_pin.sym} -200 100 0 0 {name=l200 sig_type=std_logic lab=vddd}
N -200 500 1180 500 {lab=vss}
C {lab_pin.sym} -200 500 0 0 {name=l201 sig_type=std_logic lab=vss}
N -120 270 -20 270 {lab=trim1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l202 sig_type=std_logic lab=vddd}
N 20 170 20 100 {lab=vddd}
N 20 230 20 310 {lab=bit1_b}
N -20 200 -20 340 {lab=trim1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MN1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 340 0 1 {name=l203 sig_type=std_logic lab=vss}
N 20 370 20 500 {lab=vss}
N 20 270 180 270 {lab=bit1_b}
C {lab_wire.sym} 60 270 0 0 {name=l204 sig_type=std_logic lab=bit1_b}
N 100 270 100 140 {lab=bit1_b}
N 100 140 580 140 {lab=bit1_b}
N 580 140 580 270 {lab=bit1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 200 0 1 {name=l205 sig_type=std_logic lab=vddd}
N 220 170 220 100 {lab=vddd}
N 220 230 220 310 {lab=bit1}
N 180 200 180 340 {lab=bit1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MN1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 340 0 1 {name=l206 sig_type=std_logic lab=vss}
N 220 370 220 500 {lab=vss}
N 220 270 420 270 {lab=bit1}
C {lab_wire.sym} 320 270 0 0 {name=l207 sig_type=std_logic lab=bit1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 270 0 0 {name=MA1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l208 sig_type=std_logic lab=vss}
N 460 240 460 180 {lab=tail_a}
C {lab_pin.sym} 460 180 0 0 {name=l209 sig_type=std_logic lab=tail_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 270 0 0 {name=MB1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l210 sig_type=std_logic lab=vss}
N 620 240 620 180 {lab=tail_b}
C {lab_pin.sym} 620 180 0 1 {name=l211 sig_type=std_logic lab=tail_b}
N 460 300 620 300 {lab=drain1}
N 540 300 540 340 {lab=drain1}
N 540 340 1180 340 {lab=drain1}
C {lab_wire.sym} 700 340 0 0 {name=l212 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 720 300 0 0 {name=l213 sig_type=std_logic lab=ib_dac}
N 720 300 1120 300 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 1 {name=MU1_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l214 sig_type=std_logic lab=vss}
N 780 370 780 340 {lab=drain1}
N 780 430 780 500 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 400 0 0 {name=MU1_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 400 0 1 {name=l215 sig_type=std_logic lab=vss}
N 900 370 900 340 {lab=drain1}
N 900 430 900 500 {lab=vss}
N 820 400 860 400 {lab=ib_dac}
N 840 400 840 300 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 1 {name=MU1_2 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 400 0 0 {name=l216 sig_type=std_logic lab=vss}
N 1060 370 1060 340 {lab=drain1}
N 1060 430 1060 500 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=MU1_3 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 1 {name=l217 sig_type=std_logic lab=vss}
N 1180 370 1180 340 {lab=drain1}
N 1180 430 1180 500 {lab=vss}
N 1100 400 1140 400 {lab=ib_dac}
N 1120 400 1120 300 {lab=ib_dac}
T {bit 2, 4 units} 300 640 0 0 0.3 0.3 {}
N -200 700 260 700 {lab=vddd}
C {lab_pin.sym} -200 700 0 0 {name=l300 sig_type=std_logic lab=vddd}
N -200 1100 1740 1100 {lab=vss}
C {lab_pin.sym} -200 1100 0 0 {name=l301 sig_type=std_logic lab=vss}
N -120 870 -20 870 {lab=trim2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l302 sig_type=std_logic lab=vddd}
N 20 770 20 700 {lab=vddd}
N 20 830 20 910 {lab=bit2_b}
N -20 800 -20 940 {lab=trim2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=MN2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 940 0 1 {name=l303 sig_type=std_logic lab=vss}
N 20 970 20 1100 {lab=vss}
N 20 870 180 870 {lab=bit2_b}
C {lab_wire.sym} 60 870 0 0 {name=l304 sig_type=std_logic lab=bit2_b}
N 100 870 100 740 {lab=bit2_b}
N 100 740 580 740 {lab=bit2_b}
N 580 740 580 870 {lab=bit2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 800 0 1 {name=l305 sig_type=std_logic lab=vddd}
N 220 770 220 700 {lab=vddd}
N 220 830 220 910 {lab=bit2}
N 180 800 180 940 {lab=bit2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 940 0 0 {name=MN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 940 0 1 {name=l306 sig_type=std_logic lab=vss}
N 220 970 220 1100 {lab=vss}
N 220 870 420 870 {lab=bit2}
C {lab_wire.sym} 320 870 0 0 {name=l307 sig_type=std_logic lab=bit2}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 870 0 0 {name=MA2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 870 0 1 {name=l308 sig_type=std_logic lab=vss}
N 460 840 460 780 {lab=tail_a}
C {lab_pin.sym} 460 780 0 0 {name=l309 sig_type=std_logic lab=tail_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 870 0 0 {name=MB2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l310 sig_type=std_logic lab=vss}
N 620 840 620 780 {lab=tail_b}
C {lab_pin.sym} 620 780 0 1 {name=l311 sig_type=std_logic lab=tail_b}
N 460 900 620 900 {lab=drain2}
N 540 900 540 940 {lab=drain2}
N 540 940 1740 940 {lab=drain2}
C {lab_wire.sym} 700 940 0 0 {name=l312 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 720 900 0 0 {name=l313 sig_type=std_logic lab=ib_dac}
N 720 900 1680 900 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 1 {name=MU2_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l314 sig_type=std_logic lab=vss}
N 780 970 780 940 {lab=drain2}
N 780 1030 780 1100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1000 0 0 {name=MU2_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1000 0 1 {name=l315 sig_type=std_logic lab=vss}
N 900 970 900 940 {lab=drain2}
N 900 1030 900 1100 {lab=vss}
N 820 1000 860 1000 {lab=ib_dac}
N 840 1000 840 900 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1000 0 1 {name=MU2_2 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1000 0 0 {name=l316 sig_type=std_logic lab=vss}
N 1060 970 1060 940 {lab=drain2}
N 1060 1030 1060 1100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1000 0 0 {name=MU2_3 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 1 {name=l317 sig_type=std_logic lab=vss}
N 1180 970 1180 940 {lab=drain2}
N 1180 1030 1180 1100 {lab=vss}
N 1100 1000 1140 1000 {lab=ib_dac}
N 1120 1000 1120 900 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1000 0 1 {name=MU2_4 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1000 0 0 {name=l318 sig_type=std_logic lab=vss}
N 1340 970 1340 940 {lab=drain2}
N 1340 1030 1340 1100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MU2_5 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1000 0 1 {name=l319 sig_type=std_logic lab=vss}
N 1460 970 1460 940 {lab=drain2}
N 1460 1030 1460 1100 {lab=vss}
N 1380 1000 1420 1000 {lab=ib_dac}
N 1400 1000 1400 900 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1000 0 1 {name=MU2_6 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1000 0 0 {name=l320 sig_type=std_logic lab=vss}
N 1620 970 1620 940 {lab=drain2}
N 1620 1030 1620 1100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1000 0 0 {name=MU2_7 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1000 0 1 {name=l321 sig_type=std_logic lab=vss}
N 1740 970 1740 940 {lab=drain2}
N 1740 1030 1740 1100 {lab=vss}
N 1660 1000 1700 1000 {lab=ib_dac}
N 1680 1000 1680 900 {lab=ib_dac}
T {bit 3, 8 units} 300 1240 0 0 0.3 0.3 {}
N -200 1300 260 1300 {lab=vddd}
C {lab_pin.sym} -200 1300 0 0 {name=l400 sig_type=std_logic lab=vddd}
N -200 1700 2860 1700 {lab=vss}
C {lab_pin.sym} -200 1700 0 0 {name=l401 sig_type=std_logic lab=vss}
N -120 1470 -20 1470 {lab=trim3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1400 0 1 {name=l402 sig_type=std_logic lab=vddd}
N 20 1370 20 1300 {lab=vddd}
N 20 1430 20 1510 {lab=bit3_b}
N -20 1400 -20 1540 {lab=trim3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MN3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1540 0 1 {name=l403 sig_type=std_logic lab=vss}
N 20 1570 20 1700 {lab=vss}
N 20 1470 180 1470 {lab=bit3_b}
C {lab_wire.sym} 60 1470 0 0 {name=l404 sig_type=std_logic lab=bit3_b}
N 100 1470 100 1340 {lab=bit3_b}
N 100 1340 580 1340 {lab=bit3_b}
N 580 1340 580 1470 {lab=bit3_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MP3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1400 0 1 {name=l405 sig_type=std_logic lab=vddd}
N 220 1370 220 1300 {lab=vddd}
N 220 1430 220 1510 {lab=bit3}
N 180 1400 180 1540 {lab=bit3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1540 0 0 {name=MN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1540 0 1 {name=l406 sig_type=std_logic lab=vss}
N 220 1570 220 1700 {lab=vss}
N 220 1470 420 1470 {lab=bit3}
C {lab_wire.sym} 320 1470 0 0 {name=l407 sig_type=std_logic lab=bit3}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1470 0 0 {name=MA3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1470 0 1 {name=l408 sig_type=std_logic lab=vss}
N 460 1440 460 1380 {lab=tail_a}
C {lab_pin.sym} 460 1380 0 0 {name=l409 sig_type=std_logic lab=tail_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1470 0 0 {name=MB3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l410 sig_type=std_logic lab=vss}
N 620 1440 620 1380 {lab=tail_b}
C {lab_pin.sym} 620 1380 0 1 {name=l411 sig_type=std_logic lab=tail_b}
N 460 1500 620 1500 {lab=drain3}
N 540 1500 540 1540 {lab=drain3}
N 540 1540 2860 1540 {lab=drain3}
C {lab_wire.sym} 700 1540 0 0 {name=l412 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 720 1500 0 0 {name=l413 sig_type=std_logic lab=ib_dac}
N 720 1500 2800 1500 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 1 {name=MU3_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l414 sig_type=std_logic lab=vss}
N 780 1570 780 1540 {lab=drain3}
N 780 1630 780 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1600 0 0 {name=MU3_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1600 0 1 {name=l415 sig_type=std_logic lab=vss}
N 900 1570 900 1540 {lab=drain3}
N 900 1630 900 1700 {lab=vss}
N 820 1600 860 1600 {lab=ib_dac}
N 840 1600 840 1500 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1600 0 1 {name=MU3_2 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1600 0 0 {name=l416 sig_type=std_logic lab=vss}
N 1060 1570 1060 1540 {lab=drain3}
N 1060 1630 1060 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1600 0 0 {name=MU3_3 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 1 {name=l417 sig_type=std_logic lab=vss}
N 1180 1570 1180 1540 {lab=drain3}
N 1180 1630 1180 1700 {lab=vss}
N 1100 1600 1140 1600 {lab=ib_dac}
N 1120 1600 1120 1500 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1600 0 1 {name=MU3_4 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1600 0 0 {name=l418 sig_type=std_logic lab=vss}
N 1340 1570 1340 1540 {lab=drain3}
N 1340 1630 1340 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=MU3_5 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1600 0 1 {name=l419 sig_type=std_logic lab=vss}
N 1460 1570 1460 1540 {lab=drain3}
N 1460 1630 1460 1700 {lab=vss}
N 1380 1600 1420 1600 {lab=ib_dac}
N 1400 1600 1400 1500 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1600 0 1 {name=MU3_6 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1600 0 0 {name=l420 sig_type=std_logic lab=vss}
N 1620 1570 1620 1540 {lab=drain3}
N 1620 1630 1620 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1600 0 0 {name=MU3_7 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1600 0 1 {name=l421 sig_type=std_logic lab=vss}
N 1740 1570 1740 1540 {lab=drain3}
N 1740 1630 1740 1700 {lab=vss}
N 1660 1600 1700 1600 {lab=ib_dac}
N 1680 1600 1680 1500 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1600 0 1 {name=MU3_8 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1600 0 0 {name=l422 sig_type=std_logic lab=vss}
N 1900 1570 1900 1540 {lab=drain3}
N 1900 1630 1900 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MU3_9 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1600 0 1 {name=l423 sig_type=std_logic lab=vss}
N 2020 1570 2020 1540 {lab=drain3}
N 2020 1630 2020 1700 {lab=vss}
N 1940 1600 1980 1600 {lab=ib_dac}
N 1960 1600 1960 1500 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 1 {name=MU3_10 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1600 0 0 {name=l424 sig_type=std_logic lab=vss}
N 2180 1570 2180 1540 {lab=drain3}
N 2180 1630 2180 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1600 0 0 {name=MU3_11 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1600 0 1 {name=l425 sig_type=std_logic lab=vss}
N 2300 1570 2300 1540 {lab=drain3}
N 2300 1630 2300 1700 {lab=vss}
N 2220 1600 2260 1600 {lab=ib_dac}
N 2240 1600 2240 1500 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1600 0 1 {name=MU3_12 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1600 0 0 {name=l426 sig_type=std_logic lab=vss}
N 2460 1570 2460 1540 {lab=drain3}
N 2460 1630 2460 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1600 0 0 {name=MU3_13 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1600 0 1 {name=l427 sig_type=std_logic lab=vss}
N 2580 1570 2580 1540 {lab=drain3}
N 2580 1630 2580 1700 {lab=vss}
N 2500 1600 2540 1600 {lab=ib_dac}
N 2520 1600 2520 1500 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 1600 0 1 {name=MU3_14 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1600 0 0 {name=l428 sig_type=std_logic lab=vss}
N 2740 1570 2740 1540 {lab=drain3}
N 2740 1630 2740 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 1600 0 0 {name=MU3_15 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1600 0 1 {name=l429 sig_type=std_logic lab=vss}
N 2860 1570 2860 1540 {lab=drain3}
N 2860 1630 2860 1700 {lab=vss}
N 2780 1600 2820 1600 {lab=ib_dac}
N 2800 1600 2800 1500 {lab=ib_dac}
T {bit 4, 16 units} 300 1840 0 0 0.3 0.3 {}
N -200 1900 260 1900 {lab=vddd}
C {lab_pin.sym} -200 1900 0 0 {name=l500 sig_type=std_logic lab=vddd}
N -200 2560 2920 2560 {lab=vss}
C {lab_pin.sym} -200 2560 0 0 {name=l501 sig_type=std_logic lab=vss}
N 780 2300 2920 2300 {lab=vss}
N 2920 2300 2920 2560 {lab=vss}
N -120 2070 -20 2070 {lab=trim4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2000 0 1 {name=l502 sig_type=std_logic lab=vddd}
N 20 1970 20 1900 {lab=vddd}
N 20 2030 20 2110 {lab=bit4_b}
N -20 2000 -20 2140 {lab=trim4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=MN4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2140 0 1 {name=l503 sig_type=std_logic lab=vss}
N 20 2170 20 2560 {lab=vss}
N 20 2070 180 2070 {lab=bit4_b}
C {lab_wire.sym} 60 2070 0 0 {name=l504 sig_type=std_logic lab=bit4_b}
N 100 2070 100 1940 {lab=bit4_b}
N 100 1940 580 1940 {lab=bit4_b}
N 580 1940 580 2070 {lab=bit4_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MP4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2000 0 1 {name=l505 sig_type=std_logic lab=vddd}
N 220 1970 220 1900 {lab=vddd}
N 220 2030 220 2110 {lab=bit4}
N 180 2000 180 2140 {lab=bit4_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2140 0 0 {name=MN4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2140 0 1 {name=l506 sig_type=std_logic lab=vss}
N 220 2170 220 2560 {lab=vss}
N 220 2070 420 2070 {lab=bit4}
C {lab_wire.sym} 320 2070 0 0 {name=l507 sig_type=std_logic lab=bit4}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2070 0 0 {name=MA4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2070 0 1 {name=l508 sig_type=std_logic lab=vss}
N 460 2040 460 1980 {lab=tail_a}
C {lab_pin.sym} 460 1980 0 0 {name=l509 sig_type=std_logic lab=tail_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2070 0 0 {name=MB4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l510 sig_type=std_logic lab=vss}
N 620 2040 620 1980 {lab=tail_b}
C {lab_pin.sym} 620 1980 0 1 {name=l511 sig_type=std_logic lab=tail_b}
N 460 2100 620 2100 {lab=drain4}
N 540 2100 540 2140 {lab=drain4}
N 540 2140 2860 2140 {lab=drain4}
N 540 2140 540 2400 {lab=drain4}
N 540 2400 2860 2400 {lab=drain4}
C {lab_wire.sym} 700 2400 0 0 {name=l512 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 720 2100 0 0 {name=l513 sig_type=std_logic lab=ib_dac}
N 720 2100 2800 2100 {lab=ib_dac}
N 720 2100 720 2360 {lab=ib_dac}
N 720 2360 2800 2360 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 1 {name=MU4_0 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2200 0 0 {name=l514 sig_type=std_logic lab=vss}
N 780 2170 780 2140 {lab=drain4}
N 780 2230 780 2300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2200 0 0 {name=MU4_1 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2200 0 1 {name=l515 sig_type=std_logic lab=vss}
N 900 2170 900 2140 {lab=drain4}
N 900 2230 900 2300 {lab=vss}
N 820 2200 860 2200 {lab=ib_dac}
N 840 2200 840 2100 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2200 0 1 {name=MU4_2 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2200 0 0 {name=l516 sig_type=std_logic lab=vss}
N 1060 2170 1060 2140 {lab=drain4}
N 1060 2230 1060 2300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2200 0 0 {name=MU4_3 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2200 0 1 {name=l517 sig_type=std_logic lab=vss}
N 1180 2170 1180 2140 {lab=drain4}
N 1180 2230 1180 2300 {lab=vss}
N 1100 2200 1140 2200 {lab=ib_dac}
N 1120 2200 1120 2100 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2200 0 1 {name=MU4_4 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2200 0 0 {name=l518 sig_type=std_logic lab=vss}
N 1340 2170 1340 2140 {lab=drain4}
N 1340 2230 1340 2300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2200 0 0 {name=MU4_5 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2200 0 1 {name=l519 sig_type=std_logic lab=vss}
N 1460 2170 1460 2140 {lab=drain4}
N 1460 2230 1460 2300 {lab=vss}
N 1380 2200 1420 2200 {lab=ib_dac}
N 1400 2200 1400 2100 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2200 0 1 {name=MU4_6 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2200 0 0 {name=l520 sig_type=std_logic lab=vss}
N 1620 2170 1620 2140 {lab=drain4}
N 1620 2230 1620 2300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2200 0 0 {name=MU4_7 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 2200 0 1 {name=l521 sig_type=std_logic lab=vss}
N 1740 2170 1740 2140 {lab=drain4}
N 1740 2230 1740 2300 {lab=vss}
N 1660 2200 1700 2200 {lab=ib_dac}
N 1680 2200 1680 2100 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2200 0 1 {name=MU4_8 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2200 0 0 {name=l522 sig_type=std_logic lab=vss}
N 1900 2170 1900 2140 {lab=drain4}
N 1900 2230 1900 2300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=MU4_9 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2200 0 1 {name=l523 sig_type=std_logic lab=vss}
N 2020 2170 2020 2140 {lab=drain4}
N 2020 2230 2020 2300 {lab=vss}
N 1940 2200 1980 2200 {lab=ib_dac}
N 1960 2200 1960 2100 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2200 0 1 {name=MU4_10 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2200 0 0 {name=l524 sig_type=std_logic lab=vss}
N 2180 2170 2180 2140 {lab=drain4}
N 2180 2230 2180 2300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2200 0 0 {name=MU4_11 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 2200 0 1 {name=l525 sig_type=std_logic lab=vss}
N 2300 2170 2300 2140 {lab=drain4}
N 2300 2230 2300 2300 {lab=vss}
N 2220 2200 2260 2200 {lab=ib_dac}
N 2240 2200 2240 2100 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 2200 0 1 {name=MU4_12 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 2200 0 0 {name=l526 sig_type=std_logic lab=vss}
N 2460 2170 2460 2140 {lab=drain4}
N 2460 2230 2460 2300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2200 0 0 {name=MU4_13 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2200 0 1 {name=l527 sig_type=std_logic lab=vss}
N 2580 2170 2580 2140 {lab=drain4}
N 2580 2230 2580 2300 {lab=vss}
N 2500 2200 2540 2200 {lab=ib_dac}
N 2520 2200 2520 2100 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2200 0 1 {name=MU4_14 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2200 0 0 {name=l528 sig_type=std_logic lab=vss}
N 2740 2170 2740 2140 {lab=drain4}
N 2740 2230 2740 2300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 2200 0 0 {name=MU4_15 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 2200 0 1 {name=l529 sig_type=std_logic lab=vss}
N 2860 2170 2860 2140 {lab=drain4}
N 2860 2230 2860 2300 {lab=vss}
N 2780 2200 2820 2200 {lab=ib_dac}
N 2800 2200 2800 2100 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2460 0 1 {name=MU4_16 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2460 0 0 {name=l530 sig_type=std_logic lab=vss}
N 780 2430 780 2400 {lab=drain4}
N 780 2490 780 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2460 0 0 {name=MU4_17 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2460 0 1 {name=l531 sig_type=std_logic lab=vss}
N 900 2430 900 2400 {lab=drain4}
N 900 2490 900 2560 {lab=vss}
N 820 2460 860 2460 {lab=ib_dac}
N 840 2460 840 2360 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2460 0 1 {name=MU4_18 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2460 0 0 {name=l532 sig_type=std_logic lab=vss}
N 1060 2430 1060 2400 {lab=drain4}
N 1060 2490 1060 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2460 0 0 {name=MU4_19 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2460 0 1 {name=l533 sig_type=std_logic lab=vss}
N 1180 2430 1180 2400 {lab=drain4}
N 1180 2490 1180 2560 {lab=vss}
N 1100 2460 1140 2460 {lab=ib_dac}
N 1120 2460 1120 2360 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2460 0 1 {name=MU4_20 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2460 0 0 {name=l534 sig_type=std_logic lab=vss}
N 1340 2430 1340 2400 {lab=drain4}
N 1340 2490 1340 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2460 0 0 {name=MU4_21 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2460 0 1 {name=l535 sig_type=std_logic lab=vss}
N 1460 2430 1460 2400 {lab=drain4}
N 1460 2490 1460 2560 {lab=vss}
N 1380 2460 1420 2460 {lab=ib_dac}
N 1400 2460 1400 2360 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2460 0 1 {name=MU4_22 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2460 0 0 {name=l536 sig_type=std_logic lab=vss}
N 1620 2430 1620 2400 {lab=drain4}
N 1620 2490 1620 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2460 0 0 {name=MU4_23 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 2460 0 1 {name=l537 sig_type=std_logic lab=vss}
N 1740 2430 1740 2400 {lab=drain4}
N 1740 2490 1740 2560 {lab=vss}
N 1660 2460 1700 2460 {lab=ib_dac}
N 1680 2460 1680 2360 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2460 0 1 {name=MU4_24 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2460 0 0 {name=l538 sig_type=std_logic lab=vss}
N 1900 2430 1900 2400 {lab=drain4}
N 1900 2490 1900 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2460 0 0 {name=MU4_25 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2460 0 1 {name=l539 sig_type=std_logic lab=vss}
N 2020 2430 2020 2400 {lab=drain4}
N 2020 2490 2020 2560 {lab=vss}
N 1940 2460 1980 2460 {lab=ib_dac}
N 1960 2460 1960 2360 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2460 0 1 {name=MU4_26 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2460 0 0 {name=l540 sig_type=std_logic lab=vss}
N 2180 2430 2180 2400 {lab=drain4}
N 2180 2490 2180 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2460 0 0 {name=MU4_27 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 2460 0 1 {name=l541 sig_type=std_logic lab=vss}
N 2300 2430 2300 2400 {lab=drain4}
N 2300 2490 2300 2560 {lab=vss}
N 2220 2460 2260 2460 {lab=ib_dac}
N 2240 2460 2240 2360 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 2460 0 1 {name=MU4_28 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 2460 0 0 {name=l542 sig_type=std_logic lab=vss}
N 2460 2430 2460 2400 {lab=drain4}
N 2460 2490 2460 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2460 0 0 {name=MU4_29 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2460 0 1 {name=l543 sig_type=std_logic lab=vss}
N 2580 2430 2580 2400 {lab=drain4}
N 2580 2490 2580 2560 {lab=vss}
N 2500 2460 2540 2460 {lab=ib_dac}
N 2520 2460 2520 2360 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2460 0 1 {name=MU4_30 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2460 0 0 {name=l544 sig_type=std_logic lab=vss}
N 2740 2430 2740 2400 {lab=drain4}
N 2740 2490 2740 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 2460 0 0 {name=MU4_31 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 2460 0 1 {name=l545 sig_type=std_logic lab=vss}
N 2860 2430 2860 2400 {lab=drain4}
N 2860 2490 2860 2560 {lab=vss}
N 2780 2460 2820 2460 {lab=ib_dac}
N 2800 2460 2800 2360 {lab=ib_dac}
T {half unit, to tail_b while half is high, else to tail_a} 300 2640 0 0 0.3 0.3 {}
N -200 2700 260 2700 {lab=vddd}
C {lab_pin.sym} -200 2700 0 0 {name=l600 sig_type=std_logic lab=vddd}
N -200 3100 780 3100 {lab=vss}
C {lab_pin.sym} -200 3100 0 0 {name=l601 sig_type=std_logic lab=vss}
N -120 2870 -20 2870 {lab=half}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPHa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2800 0 1 {name=l602 sig_type=std_logic lab=vddd}
N 20 2770 20 2700 {lab=vddd}
N 20 2830 20 2910 {lab=half_b}
N -20 2800 -20 2940 {lab=half}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2940 0 0 {name=MNHa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2940 0 1 {name=l603 sig_type=std_logic lab=vss}
N 20 2970 20 3100 {lab=vss}
N 20 2870 180 2870 {lab=half_b}
C {lab_wire.sym} 60 2870 0 0 {name=l604 sig_type=std_logic lab=half_b}
N 100 2870 100 2740 {lab=half_b}
N 100 2740 580 2740 {lab=half_b}
N 580 2740 580 2870 {lab=half_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MPHb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2800 0 1 {name=l605 sig_type=std_logic lab=vddd}
N 220 2770 220 2700 {lab=vddd}
N 220 2830 220 2910 {lab=half_on}
N 180 2800 180 2940 {lab=half_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2940 0 0 {name=MNHb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2940 0 1 {name=l606 sig_type=std_logic lab=vss}
N 220 2970 220 3100 {lab=vss}
N 220 2870 420 2870 {lab=half_on}
C {lab_wire.sym} 320 2870 0 0 {name=l607 sig_type=std_logic lab=half_on}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2870 0 0 {name=MBH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2870 0 1 {name=l608 sig_type=std_logic lab=vss}
N 460 2840 460 2780 {lab=tail_b}
C {lab_pin.sym} 460 2780 0 0 {name=l609 sig_type=std_logic lab=tail_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2870 0 0 {name=MDH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2870 0 1 {name=l610 sig_type=std_logic lab=vss}
N 620 2840 620 2780 {lab=tail_a}
C {lab_pin.sym} 620 2780 0 1 {name=l611 sig_type=std_logic lab=tail_a}
N 460 2900 620 2900 {lab=drain_h}
N 540 2900 540 2940 {lab=drain_h}
N 540 2940 780 2940 {lab=drain_h}
C {lab_wire.sym} 700 2940 0 0 {name=l612 sig_type=std_logic lab=drain_h}
C {lab_pin.sym} 720 2900 0 0 {name=l613 sig_type=std_logic lab=ib_dac}
N 720 2900 820 2900 {lab=ib_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 1 {name=MUH l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3000 0 0 {name=l614 sig_type=std_logic lab=vss}
T {same device as the units} 850 2960 0 0 0.2 0.2 {}
N 780 2970 780 2940 {lab=drain_h}
N 780 3030 780 3100 {lab=vss}
N 820 3000 820 2900 {lab=ib_dac}
