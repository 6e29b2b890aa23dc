v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and enable} -100 -780 0 0 0.4 0.4 {}
T {Gilbert cell with split tails} 700 -780 0 0 0.4 0.4 {}
N -100 -700 1400 -700 {lab=vdd}
N -100 300 1400 300 {lab=vss}
C {iopin.sym} -100 -700 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -100 300 0 1 {name=p_vss lab=vss}
C {ipin.sym} 600 -270 0 0 {name=p_lf_p lab=lf_p}
C {ipin.sym} 600 -320 0 0 {name=p_lf_n lab=lf_n}
C {ipin.sym} 600 -600 0 0 {name=p_lo_p lab=lo_p}
C {ipin.sym} 600 -640 0 0 {name=p_lo_n lab=lo_n}
C {iopin.sym} 1400 -480 0 0 {name=p_rf_p lab=rf_p}
C {iopin.sym} 1400 -520 0 0 {name=p_rf_n lab=rf_n}
C {iopin.sym} 700 -120 0 1 {name=p_tail_a lab=tail_a}
C {iopin.sym} 1300 -120 0 0 {name=p_tail_b lab=tail_b}
C {iopin.sym} -100 100 0 1 {name=p_ib_mix lab=ib_mix}
C {ipin.sym} -100 -240 0 0 {name=p_mix_en lab=mix_en}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 160 0 0 {name=MD0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 160 0 1 {name=l1 lab=vss}
T {input diode, 20 uA} -80 220 0 0 0.15 0.15 {}
N -100 100 140 100 {lab=ib_mix}
N 60 130 60 100 {lab=ib_mix}
N 20 160 20 100 {lab=ib_mix}
N 60 190 60 300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 160 0 0 {name=MD1 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 160 0 1 {name=l2 lab=vss}
T {x5: 100 uA so the tail
gate slews in 1 ns} 90 220 0 0 0.15 0.15 {}
N 140 160 140 100 {lab=ib_mix}
N 180 190 180 300 {lab=vss}
N 180 130 180 -530 {lab=pref}
C {lab_wire.sym} 180 -300 0 1 {name=l3 sig_type=std_logic lab=pref}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -560 0 0 {name=MP0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -560 0 1 {name=l4 lab=vdd}
T {PMOS diode} 40 -640 0 0 0.15 0.15 {}
N 180 -590 180 -700 {lab=vdd}
N 140 -560 140 -500 {lab=pref}
N 140 -500 180 -500 {lab=pref}
N 180 -500 260 -500 {lab=pref}
N 260 -500 260 -560 {lab=pref}
N 260 -560 280 -560 {lab=pref}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=MP1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -560 0 1 {name=l5 lab=vdd}
T {100 uA into the
tail diode} 340 -640 0 0 0.15 0.15 {}
N 320 -590 320 -700 {lab=vdd}
N 320 -530 320 130 {lab=nref}
C {lab_wire.sym} 320 -300 0 1 {name=l6 sig_type=std_logic lab=nref}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MB l=0.26u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 160 0 1 {name=l7 lab=vss}
T {tail diode, 1/16 of a tail} 260 220 0 0 0.15 0.15 {}
N 280 160 280 100 {lab=nref}
N 280 100 320 100 {lab=nref}
N 320 190 320 300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -40 0 1 {name=l8 lab=vss}
T {enable pass} 470 -80 0 0 0.15 0.15 {}
N 320 -100 460 -100 {lab=nref}
N 460 -100 460 -70 {lab=nref}
N 380 -240 380 -40 {lab=mix_en}
N 380 -40 420 -40 {lab=mix_en}
N 460 -10 460 40 {lab=ntail}
N 460 40 1220 40 {lab=ntail}
C {lab_wire.sym} 700 40 0 0 {name=l9 sig_type=std_logic lab=ntail}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 1 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=vss}
T {tail gate pull-down
when off} 620 130 0 0 0.15 0.15 {}
N 580 70 580 40 {lab=ntail}
N 580 130 580 300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -180 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 -150 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 1 {name=l13 lab=vdd}
T {enable inverter,
minimum size} 420 -400 0 0 0.15 0.15 {}
N 580 -330 580 -700 {lab=vdd}
N -100 -240 540 -240 {lab=mix_en}
N 540 -300 540 -180 {lab=mix_en}
N 580 -270 580 -210 {lab=mix_enb}
N 580 -240 620 -240 {lab=mix_enb}
N 620 -240 620 100 {lab=mix_enb}
C {lab_wire.sym} 620 -100 0 1 {name=l14 sig_type=std_logic lab=mix_enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 -40 0 0 {name=MTA l=0.26u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 -40 0 1 {name=l15 lab=vss}
T {1.6 mA, 0.12 V
compliance} 870 -10 0 0 0.15 0.15 {}
N 850 -10 850 300 {lab=vss}
N 810 -40 780 -40 {lab=ntail}
N 780 -40 780 40 {lab=ntail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 -40 0 1 {name=MTB l=0.26u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 -40 0 0 {name=l16 lab=vss}
T {matches MTA} 1030 -10 0 0 0.15 0.15 {}
N 1150 -10 1150 300 {lab=vss}
N 1190 -40 1220 -40 {lab=ntail}
N 1220 -40 1220 40 {lab=ntail}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 -270 0 0 {name=M1 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 -270 0 1 {name=l17 lab=vss}
T {Vgs 0.6 V at 1.6 mA,
about 100 fF of gate} 650 -230 0 0 0.15 0.15 {}
N 600 -270 810 -270 {lab=lf_p}
N 850 -240 850 -70 {lab=tail_a}
N 850 -120 700 -120 {lab=tail_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 -270 0 1 {name=M2 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 -270 0 0 {name=l18 lab=vss}
T {matches M1} 1270 -300 0 0 0.15 0.15 {}
N 600 -320 1240 -320 {lab=lf_n}
N 1240 -320 1240 -270 {lab=lf_n}
N 1240 -270 1190 -270 {lab=lf_n}
N 1150 -240 1150 -70 {lab=tail_b}
N 1150 -120 1300 -120 {lab=tail_b}
C {sg13g2_pr/rppd.sym} 1000 -180 0 0 {name=RDEG w=4u l=1.04u model=rppd body=vss spiceprefix=X b=0 m=1}
T {85 ohm: the tails, not the resistor,
limit the pulse current at weak corners} 1020 -200 0 0 0.15 0.15 {}
N 850 -210 1000 -210 {lab=tail_a}
N 1000 -150 1150 -150 {lab=tail_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -400 0 0 {name=M3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -400 0 1 {name=l19 lab=vss}
T {quad source 0.6 V
at an LO crossing} 640 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -400 0 1 {name=M4 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -400 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -400 0 0 {name=M5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -400 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -400 0 1 {name=M6 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -400 0 0 {name=l22 lab=vss}
T {M3 to M6 matched} 1270 -430 0 0 0.15 0.15 {}
N 800 -370 900 -370 {lab=x_p}
N 850 -370 850 -300 {lab=x_p}
C {lab_wire.sym} 850 -340 0 1 {name=l23 sig_type=std_logic lab=x_p}
N 1100 -370 1200 -370 {lab=x_n}
N 1150 -370 1150 -300 {lab=x_n}
C {lab_wire.sym} 1150 -340 0 1 {name=l24 sig_type=std_logic lab=x_n}
N 800 -430 800 -480 {lab=rf_p}
N 1100 -430 1100 -480 {lab=rf_p}
N 800 -480 1100 -480 {lab=rf_p}
N 1100 -480 1400 -480 {lab=rf_p}
N 900 -430 900 -520 {lab=rf_n}
N 1200 -430 1200 -520 {lab=rf_n}
N 900 -520 1200 -520 {lab=rf_n}
N 1200 -520 1400 -520 {lab=rf_n}
N 600 -600 1260 -600 {lab=lo_p}
N 720 -600 720 -400 {lab=lo_p}
N 720 -400 760 -400 {lab=lo_p}
N 1260 -600 1260 -400 {lab=lo_p}
N 1260 -400 1240 -400 {lab=lo_p}
N 600 -640 1000 -640 {lab=lo_n}
N 1000 -640 1000 -400 {lab=lo_n}
N 940 -400 1060 -400 {lab=lo_n}
