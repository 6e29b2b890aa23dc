* Output autotransformer and antenna
* Each side is a 2:1 autotransformer from the centre tap ct to rf, tapped halfway for the antenna.
* Sections of 1.45 nH with k of 0.843 give 5.3 nH per side, which resonates near 5.3 GHz with
* about 170 fF at rf (quad drains, sampler, wiring and the pads seen through the tap).
* Winding loss is a series resistance for a Q of 10 at 5.3 GHz.
.subckt bench_output rf_p rf_n ct ant_p ant_n
.param lsec=1.45n rsec={2*3.14159*5.3e9*1.45n/10}
lp1 ct p1 {lsec}
rp1 p1 ant_p {rsec}
lp2 ant_p p2 {lsec}
rp2 p2 rf_p {rsec}
kp lp1 lp2 0.843
ln1 ct n1 {lsec}
rn1 n1 ant_n {rsec}
ln2 ant_n n2 {lsec}
rn2 n2 rf_n {rsec}
kn ln1 ln2 0.843

* Antenna with its pads
cpadp ant_p 0 150f
cpadn ant_n 0 150f
rant ant_p ant_n 100
.ends bench_output
