v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=hold_p}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=hold_n}
T {hold common mode at the sampler's bias} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=R1 w=0.5e-6 l=135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -350 0 0 {name=l2 sig_type=std_logic lab=hold_p}
T {29 k to 0.42 vdd a side, like the sampling nodes} 20 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -380 0 0 {name=R2 w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -410 0 0 {name=l3 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 260 -350 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 -380 0 0 {name=R3 w=0.5e-6 l=135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -410 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -350 0 0 {name=l6 sig_type=std_logic lab=hold_n}
C {sg13g2_pr/rppd.sym} 780 -380 0 0 {name=R4 w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -410 0 0 {name=l7 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 780 -350 0 0 {name=l8 sig_type=std_logic lab=vss}
