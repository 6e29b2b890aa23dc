v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -100 -760 0 0 0.4 0.4 {}
T {NOR set-reset latch} 1160 -760 0 0 0.4 0.4 {}
N -100 -640 1700 -640 {lab=vddd}
N -100 40 1660 40 {lab=vss}
C {iopin.sym} -100 -640 0 1 {name=p1 lab=vddd}
C {iopin.sym} -100 40 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} 100 -180 0 0 {name=p4 lab=inn}
C {ipin.sym} 100 -100 0 0 {name=p5 lab=clk}
C {opin.sym} 1780 -250 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -560 0 1 {name=M5 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -560 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 80 -560 0 1 {name=l2 lab=vddd}
T {precharge well inside the 6 ns low phase of cmp_clk} -100 -610 0 0 0.15 0.15 {}
N 80 -590 80 -640 {lab=vddd}
N 80 -530 200 -530 {lab=out_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -560 0 0 {name=M6 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -560 0 0 {name=l3 lab=vddd}
T {8 um2: about 0.09 of its
mismatch reaches the input} 250 -720 0 0 0.15 0.15 {}
N 200 -590 200 -640 {lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -420 0 1 {name=M3 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -560 0 1 {name=l4 lab=vddd}
N 400 -590 400 -640 {lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -420 0 0 {name=M4 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -560 0 1 {name=l5 lab=clk}
C {lab_pin.sym} 520 -560 0 0 {name=l6 lab=vddd}
N 520 -590 520 -640 {lab=vddd}
N 400 -530 520 -530 {lab=out_p}
N 200 -530 200 -450 {lab=out_n}
N 400 -530 400 -450 {lab=out_p}
N 240 -560 240 -420 {lab=out_p}
N 360 -560 360 -420 {lab=out_n}
N 240 -470 400 -470 {lab=out_p}
N 200 -510 360 -510 {lab=out_n}
C {lab_wire.sym} 200 -490 0 0 {name=l7 sig_type=std_logic lab=out_n}
C {lab_wire.sym} 400 -490 0 1 {name=l8 sig_type=std_logic lab=out_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -560 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -420 0 0 {name=l9 lab=vss}
T {16 um2: about 0.22 of its
mismatch reaches the input} 440 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -560 0 1 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -420 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -420 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -420 0 0 {name=l11 lab=clk}
C {lab_pin.sym} -20 -420 0 1 {name=l12 lab=vddd}
N -20 -450 -20 -640 {lab=vddd}
N -20 -390 200 -390 {lab=x_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -420 0 1 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -420 0 1 {name=l13 lab=clk}
C {lab_pin.sym} 620 -420 0 0 {name=l14 lab=vddd}
N 620 -450 620 -640 {lab=vddd}
N 400 -390 620 -390 {lab=x_p}
N 200 -390 200 -290 {lab=x_n}
N 400 -390 400 -290 {lab=x_p}
C {lab_wire.sym} 200 -340 0 0 {name=l15 sig_type=std_logic lab=x_n}
C {lab_wire.sym} 400 -340 0 1 {name=l16 sig_type=std_logic lab=x_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -260 0 0 {name=M1 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -260 0 1 {name=l17 lab=vss}
T {100 um2 per side: 0.55 mV sigma
wide and short for gm/I} 500 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -260 0 1 {name=M2 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -260 0 0 {name=l18 lab=vss}
N 100 -260 160 -260 {lab=inp}
N 100 -180 460 -180 {lab=inn}
N 460 -180 460 -260 {lab=inn}
N 460 -260 440 -260 {lab=inn}
N 200 -230 400 -230 {lab=tail}
N 300 -230 300 -130 {lab=tail}
C {lab_wire.sym} 300 -150 0 1 {name=l19 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=M0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -100 0 1 {name=l20 lab=vss}
T {16 um: 1 mV decided 1.6 ns after
the edge at slow, within the 2 ns cycle} 340 -120 0 0 0.15 0.15 {}
N 100 -100 260 -100 {lab=clk}
N 300 -70 300 40 {lab=vss}
T {equal loads on out_n and out_p, low
threshold ignores their common dip} 760 -400 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 -240 0 0 {name=l21 lab=out_n}
N 760 -240 800 -240 {lab=out_n}
N 800 -300 800 -180 {lab=out_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=M11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -300 0 1 {name=l22 lab=vddd}
N 840 -330 840 -640 {lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -180 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -180 0 1 {name=l23 lab=vss}
N 840 -150 840 40 {lab=vss}
N 840 -270 840 -210 {lab=set}
N 840 -240 880 -240 {lab=set}
N 880 -240 880 -80 {lab=set}
N 880 -80 1520 -80 {lab=set}
C {lab_wire.sym} 880 -160 0 1 {name=l24 sig_type=std_logic lab=set}
C {lab_pin.sym} 960 -240 0 0 {name=l25 lab=out_p}
N 960 -240 1000 -240 {lab=out_p}
N 1000 -300 1000 -180 {lab=out_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -300 0 0 {name=M13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -300 0 1 {name=l26 lab=vddd}
N 1040 -330 1040 -640 {lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -180 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -180 0 1 {name=l27 lab=vss}
N 1040 -150 1040 40 {lab=vss}
N 1040 -270 1040 -210 {lab=reset}
N 1040 -240 1220 -240 {lab=reset}
C {lab_wire.sym} 1120 -240 0 0 {name=l28 sig_type=std_logic lab=reset}
N 1220 -440 1220 -180 {lab=reset}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -440 0 0 {name=M151 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -440 0 1 {name=l29 lab=vddd}
N 1260 -470 1260 -640 {lab=vddd}
N 1260 -410 1260 -370 {lab=st_a}
C {lab_wire.sym} 1260 -390 0 1 {name=l30 sig_type=std_logic lab=st_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -340 0 1 {name=M152 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -340 0 0 {name=l31 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -180 0 0 {name=M153 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -180 0 1 {name=l32 lab=vss}
N 1260 -150 1260 40 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -180 0 1 {name=M154 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 0 {name=l33 lab=vss}
N 1300 -150 1300 40 {lab=vss}
N 1260 -310 1260 -210 {lab=out}
N 1260 -210 1300 -210 {lab=out}
N 1300 -340 1340 -340 {lab=out_b}
N 1340 -340 1340 -180 {lab=out_b}
N 1340 -340 1340 -520 {lab=out_b}
N 1340 -520 1700 -520 {lab=out_b}
N 1700 -520 1700 -290 {lab=out_b}
N 1700 -290 1560 -290 {lab=out_b}
C {lab_wire.sym} 1700 -400 0 1 {name=l34 sig_type=std_logic lab=out_b}
N 1260 -250 1640 -250 {lab=out}
N 1640 -250 1780 -250 {lab=out}
N 1520 -440 1520 -180 {lab=set}
N 1520 -180 1520 -80 {lab=set}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -440 0 0 {name=M161 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -440 0 1 {name=l35 lab=vddd}
N 1560 -470 1560 -640 {lab=vddd}
N 1560 -410 1560 -370 {lab=st_b}
C {lab_wire.sym} 1560 -390 0 1 {name=l36 sig_type=std_logic lab=st_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -340 0 1 {name=M162 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -340 0 0 {name=l37 lab=vddd}
N 1600 -340 1640 -340 {lab=out}
N 1640 -340 1640 -180 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -180 0 0 {name=M163 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -180 0 1 {name=l38 lab=vss}
N 1560 -150 1560 40 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -180 0 1 {name=M164 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -180 0 0 {name=l39 lab=vss}
N 1600 -150 1600 40 {lab=vss}
N 1560 -310 1560 -210 {lab=out_b}
N 1560 -210 1600 -210 {lab=out_b}
