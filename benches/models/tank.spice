* tank inductor bench model

* The two halves are uncoupled. Each has a series loss for Q = 10 at 5.3 GHz, held fixed with
* frequency. 0.8 nH per half resonates with about 1.15 pF per side at 5.3 GHz, so the varactors
* make up about 70% of the tank at the bottom of the band and the VCO spans 4.8 to 5.9 GHz.
* The loaded Rp is then about 500 ohm differential, which gives 0.33 V per side from a 2 mA tail.
.subckt bench_tank ind_p ind_n ct lhalf=0.8n q=10 fq=5.3e9
l1 ct mid_p {lhalf}
r1 mid_p ind_p {2*3.14159265*fq*lhalf/q}
l2 ct mid_n {lhalf}
r2 mid_n ind_n {2*3.14159265*fq*lhalf/q}
.ends
