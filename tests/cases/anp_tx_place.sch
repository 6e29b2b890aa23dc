v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {anp_tx.sym} 0 0 0 0 {name=xtx}
C {iopin.sym} -80 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 260 0 0 {name=p2 lab=vss}
C {iopin.sym} -40 -260 0 0 {name=p3 lab=vddd}
C {iopin.sym} -180 -160 0 0 {name=p4 lab=clk}
C {iopin.sym} -180 -120 0 0 {name=p5 lab=data}
C {iopin.sym} -180 -80 0 0 {name=p6 lab=rst_n}
C {iopin.sym} -180 -40 0 0 {name=p7 lab=tx_en}
C {iopin.sym} -180 0 0 0 {name=p8 lab=pw1}
C {iopin.sym} -180 40 0 0 {name=p9 lab=pw0}
C {iopin.sym} -180 120 0 0 {name=p10 lab=vtune}
C {iopin.sym} 40 -260 0 0 {name=p11 lab=ind_p}
C {iopin.sym} 80 -260 0 0 {name=p12 lab=ind_n}
C {iopin.sym} 180 -160 0 0 {name=p13 lab=rf_p}
C {iopin.sym} 180 -120 0 0 {name=p14 lab=rf_n}
C {iopin.sym} 180 -40 0 0 {name=p15 lab=ready}
C {iopin.sym} 180 0 0 0 {name=p16 lab=code4}
C {iopin.sym} 180 40 0 0 {name=p17 lab=code3}
C {iopin.sym} 180 80 0 0 {name=p18 lab=code2}
C {iopin.sym} 180 120 0 0 {name=p19 lab=code1}
C {iopin.sym} 180 160 0 0 {name=p20 lab=code0}
