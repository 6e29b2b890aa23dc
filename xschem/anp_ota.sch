v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=fb}
C {opin.sym} -400 20 0 0 {name=p4 lab=out}
C {ipin.sym} -400 60 0 0 {name=p5 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {ib diode, 2 units of 1u/1u} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {tail, 2 units: 40 uA} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {input, 32 um2: about 1 mV pair offset sigma} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
T {input, 32 um2: about 1 mV pair offset sigma} 1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=M5 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdd}
T {load diode, weak inversion: 0.26 V headroom at 1.08 V} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M6 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {load mirror, long gate for gain} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l25 lab=rleg}
C {lab_pin.sym} 180 240 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l28 lab=vss}
T {reference leg, half the ib diode: 10 uA} 240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l29 lab=rbias}
C {lab_pin.sym} 500 240 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 540 270 0 0 {name=l31 lab=rleg}
C {lab_pin.sym} 540 240 0 0 {name=l32 lab=vss}
T {leg cascode, holds the leg Vds near 0.35 V} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 240 0 0 {name=M9 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l33 lab=rbias}
C {lab_pin.sym} 820 240 0 0 {name=l34 lab=rbias}
C {lab_pin.sym} 860 210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 860 240 0 0 {name=l36 lab=vdd}
T {reference PMOS diode, weak inversion} 880 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 240 0 0 {name=M10 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 270 0 0 {name=l37 lab=ref}
C {lab_pin.sym} 1140 240 0 0 {name=l38 lab=rbias}
C {lab_pin.sym} 1180 210 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l40 lab=vdd}
T {reference source, 0.26 V headroom at 1.08 V} 1200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 240 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l41 lab=vcas}
C {lab_pin.sym} 1460 240 0 0 {name=l42 lab=rbias}
C {lab_pin.sym} 1500 210 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1500 240 0 0 {name=l44 lab=vdd}
T {cascode bias, 5 uA} 1520 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=M12 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l45 lab=vcas}
C {lab_pin.sym} 1780 240 0 0 {name=l46 lab=vcas}
C {lab_pin.sym} 1820 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l48 lab=vss}
T {cascode bias diode, narrow and long: 0.8 V} 1840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=M13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l49 lab=vcas}
C {lab_pin.sym} 180 480 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 220 450 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l52 lab=vdd}
T {start-up leak, well under 1 uA} 240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=R1 w=0.5u l=176.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 0 {name=l53 lab=ref}
C {lab_pin.sym} 520 510 0 0 {name=l54 lab=vss}
T {about 9 uA times 91 kohm: 0.82 V} 560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 480 0 0 {name=C1 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 840 450 0 0 {name=l55 lab=ref}
C {lab_pin.sym} 840 510 0 0 {name=l56 lab=vss}
T {filters the reference, 0.34 pF} 880 520 0 0 0.2 0.2 {}
