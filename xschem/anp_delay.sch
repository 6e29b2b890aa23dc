v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=in}
C {opin.sym} -400 20 0 0 {name=p4 lab=out}
C {ipin.sym} -400 60 0 0 {name=p5 lab=pw1}
C {ipin.sym} -400 100 0 0 {name=p6 lab=pw0}
C {ipin.sym} -400 140 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {ib diode, 4 units of 0.5u/1u, code 00} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=pw0}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=leg0}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {pw0 leg switch, wide for a small drop} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=leg0}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {pw0 leg, 1 unit: +25 % width} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=pw1}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=leg1}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
T {pw1 leg switch, wide for a small drop} 1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=leg1}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vss}
T {pw1 leg, 2 units: +50 % width} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 1800 30 0 0 {name=l22 lab=vss}
T {bias decoupling, 0.4 pF: holds the starve gate while the ramp falls} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l23 lab=ramp}
C {lab_pin.sym} 180 240 0 0 {name=l24 lab=in}
C {lab_pin.sym} 220 210 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l26 lab=vdd}
T {ramp recharge, unstarved: the cell recovers in about 100 ps} 240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l27 lab=ramp}
C {lab_pin.sym} 500 240 0 0 {name=l28 lab=in}
C {lab_pin.sym} 540 270 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 540 240 0 0 {name=l30 lab=vss}
T {pull-down switch} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=M8 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 820 240 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 860 270 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 860 240 0 0 {name=l34 lab=vss}
T {pull-down starve, 1:1 at code 10, times the rising edge} 880 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 240 0 0 {name=C2 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 210 0 0 {name=l35 lab=ramp}
C {lab_pin.sym} 1160 270 0 0 {name=l36 lab=vss}
T {ramp cap, 5 fF: 0.5 ns at 20 uA with the gate load, 0.65 ns at the slow corner} 1200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 240 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 210 0 0 {name=l37 lab=ramp_n}
C {lab_pin.sym} 1460 240 0 0 {name=l38 lab=ramp}
C {lab_pin.sym} 1500 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1500 240 0 0 {name=l40 lab=vss}
T {restoring inverter, small to keep the ramp load low pull-down} 1520 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l41 lab=ramp_n}
C {lab_pin.sym} 1780 240 0 0 {name=l42 lab=ramp}
C {lab_pin.sym} 1820 210 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 240 0 0 {name=l44 lab=vdd}
T {restoring inverter, small to keep the ramp load low pull-up} 1840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l45 lab=ramp}
C {lab_pin.sym} 180 480 0 0 {name=l46 lab=ramp_n}
C {lab_pin.sym} 220 510 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l48 lab=vss}
T {regenerative pull-down: ends the ramp sharply, so slow corners add little} 240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l49 lab=out_n}
C {lab_pin.sym} 500 480 0 0 {name=l50 lab=ramp_n}
C {lab_pin.sym} 540 510 0 0 {name=l51 lab=out_x}
C {lab_pin.sym} 540 480 0 0 {name=l52 lab=vss}
T {output NAND2: the output falls two gates after the input, before the ramp has recharged series pull-down, 2x width} 560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l53 lab=out_x}
C {lab_pin.sym} 820 480 0 0 {name=l54 lab=in}
C {lab_pin.sym} 860 510 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l56 lab=vss}
T {output NAND2: the output falls two gates after the input, before the ramp has recharged series pull-down, 2x width} 880 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 480 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 510 0 0 {name=l57 lab=out_n}
C {lab_pin.sym} 1140 480 0 0 {name=l58 lab=ramp_n}
C {lab_pin.sym} 1180 450 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l60 lab=vdd}
T {output NAND2: the output falls two gates after the input, before the ramp has recharged pull-up} 1200 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 480 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 510 0 0 {name=l61 lab=out_n}
C {lab_pin.sym} 1460 480 0 0 {name=l62 lab=in}
C {lab_pin.sym} 1500 450 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1500 480 0 0 {name=l64 lab=vdd}
T {output NAND2: the output falls two gates after the input, before the ramp has recharged pull-up} 1520 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l65 lab=out}
C {lab_pin.sym} 1780 480 0 0 {name=l66 lab=out_n}
C {lab_pin.sym} 1820 510 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l68 lab=vss}
T {output buffer, drives the next cell and the shaper pull-down} 1840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l69 lab=out}
C {lab_pin.sym} 180 720 0 0 {name=l70 lab=out_n}
C {lab_pin.sym} 220 690 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l72 lab=vdd}
T {output buffer, drives the next cell and the shaper pull-up} 240 760 0 0 0.2 0.2 {}
