v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {opin.sym} -300 80 0 0 {name=p3 lab=ib_dly1}
C {opin.sym} -300 120 0 0 {name=p4 lab=ib_dly2}
C {opin.sym} -300 160 0 0 {name=p5 lab=ib_shp}
C {opin.sym} -300 200 0 0 {name=p6 lab=ib_ota1}
C {opin.sym} -300 240 0 0 {name=p7 lab=ib_ota2}
C {opin.sym} -300 280 0 0 {name=p8 lab=ib_vco}
C {opin.sym} -300 320 0 0 {name=p9 lab=ib_mix}
C {opin.sym} -300 360 0 0 {name=p10 lab=ib_dac}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=pgate}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {16 um2, about 1% mirror match} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vss}
T {senses the Vgs node, drives the mirror} 580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {20 uA into M1} 1000 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=sense}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 1480 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vss}
T {Vgs reference near 0.4 V, moderate inversion} 1420 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 1900 30 0 0 {name=l19 lab=vref}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=vdd}
T {20 uA into R1} 1840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=R1 w=1e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 2300 30 0 0 {name=l22 lab=vss}
T {about 20 kohm, 0.4 V over 20 uA} 2260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=C1 l=20u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=comp}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l26 lab=vdd}
T {6 pF gate cap, dominant pole, the loop rings at 20 MHz without it} 160 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 40 200 0 0 {name=R2 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 170 0 0 {name=l90 lab=sense}
C {lab_pin.sym} 40 230 0 0 {name=l91 lab=comp}
T {2.5 kohm in series: a zero near the mirror gate's pole, 60 degrees of margin needed it} -200 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 600 200 0 0 {name=l28 lab=pgate}
C {lab_pin.sym} 640 230 0 0 {name=l29 lab=running}
C {lab_pin.sym} 640 200 0 0 {name=l30 lab=vdd}
T {quarter-size copy, flags a running loop} 580 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l31 lab=running}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1060 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l34 lab=vss}
T {weak pull-down, far below M6} 1000 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 200 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1440 200 0 0 {name=l36 lab=running}
C {lab_pin.sym} 1480 230 0 0 {name=l37 lab=sense}
C {lab_pin.sym} 1480 200 0 0 {name=l38 lab=vdd}
T {start-up, pulls the M2 gate up while the loop is off} 1420 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 200 0 0 {name=M10 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1860 200 0 0 {name=l40 lab=pgate}
C {lab_pin.sym} 1900 230 0 0 {name=l41 lab=ib_dly1}
C {lab_pin.sym} 1900 200 0 0 {name=l42 lab=vdd}
T {20 uA output, matches M3} 1840 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=M11 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2280 200 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 2320 230 0 0 {name=l45 lab=ib_dly2}
C {lab_pin.sym} 2320 200 0 0 {name=l46 lab=vdd}
T {20 uA output, matches M3} 2260 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M12 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l48 lab=pgate}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=ib_shp}
C {lab_pin.sym} 220 400 0 0 {name=l50 lab=vdd}
T {20 uA output, matches M3} 160 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=M13 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 600 400 0 0 {name=l52 lab=pgate}
C {lab_pin.sym} 640 430 0 0 {name=l53 lab=ib_ota1}
C {lab_pin.sym} 640 400 0 0 {name=l54 lab=vdd}
T {20 uA output, matches M3} 580 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=M14 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=pgate}
C {lab_pin.sym} 1060 430 0 0 {name=l57 lab=ib_ota2}
C {lab_pin.sym} 1060 400 0 0 {name=l58 lab=vdd}
T {20 uA output, matches M3} 1000 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=M15 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1440 400 0 0 {name=l60 lab=pgate}
C {lab_pin.sym} 1480 430 0 0 {name=l61 lab=ib_vco}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=vdd}
T {20 uA output, matches M3} 1420 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 400 0 0 {name=M16 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1860 400 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 1900 430 0 0 {name=l65 lab=ib_mix}
C {lab_pin.sym} 1900 400 0 0 {name=l66 lab=vdd}
T {20 uA output, matches M3} 1840 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=M17 l=2u w=14.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2280 400 0 0 {name=l68 lab=pgate}
C {lab_pin.sym} 2320 430 0 0 {name=l69 lab=ib_dac}
C {lab_pin.sym} 2320 400 0 0 {name=l70 lab=vdd}
T {37 uA output, 1.85 times M3: keeps the trim step's ratio to the pulse with the 85 ohm degeneration} 2260 450 0 0 0.15 0.15 {}
