VCO tuning range at both ends of vtune

.include $ROOT/benches/models/tank.spice
.param vtune_dc=0.1

* power the VCO and its tank from their own source
vvco vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vload vdd_load 0 {vdd}

* place the VCO, its tank and the shared bias with loaded outputs
xtank ind_p ind_n vdd bench_tank
xvco vdd 0 ind_p ind_n vtune vco_en ib_vco anp_vco
xbias vdd_bias 0 ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias
xd1 ib_dly1 ib_dly1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd2 ib_dly2 ib_dly2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd3 ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd4 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd5 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd6 ib_mix ib_mix 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd7 ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=2

* drive vtune through 50 ohm
vtune_src tune_src 0 {vtune_dc}
rtune tune_src vtune 50

* step the enable through 50 ohm
ven en_src 0 pulse(0 {vddd} 1n 50p 50p 60n 120n)
ren en_src vco_en 50

* load with the mixer quad gates, sources held near 0.65 V
vquad quad_s 0 {vdd-0.55}
xq1 vdd_load ind_p quad_s 0 sg13_lv_nmos w=32u l=0.13u ng=8
xq2 vdd_load ind_p quad_s 0 sg13_lv_nmos w=32u l=0.13u ng=8
xq3 vdd_load ind_n quad_s 0 sg13_lv_nmos w=32u l=0.13u ng=8
xq4 vdd_load ind_n quad_s 0 sg13_lv_nmos w=32u l=0.13u ng=8

* load with the sampler switch gates
vsamp samp 0 0.5
rs1 samp sw1 1k
rs2 samp sw2 1k
rs3 samp sw3 1k
rs4 samp sw4 1k
xs1 sw1 ind_p sw1 0 sg13_lv_nmos w=8u l=0.13u ng=4
xs2 sw2 ind_p sw2 0 sg13_lv_nmos w=8u l=0.13u ng=4
xs3 sw3 ind_n sw3 0 sg13_lv_nmos w=8u l=0.13u ng=4
xs4 sw4 ind_n sw4 0 sg13_lv_nmos w=8u l=0.13u ng=4

* add the wiring
cwire_p ind_p 0 20f
cwire_n ind_n 0 20f

.save v(ind_p) v(ind_n)
.tran 1p 13n 0 2p

.control

* average 30 periods after the amplitude has settled
run
meas tran ta0 when v(ind_p)=v(ind_n) rise=1 td=5n
meas tran ta30 when v(ind_p)=v(ind_n) rise=31 td=5n
let f_bottom = 30/(ta30 - ta0)/1g
set f_bottom_text = "$&f_bottom"

* repeat at the top of the range
alterparam vtune_dc=1.1
reset
run
meas tran tb0 when v(ind_p)=v(ind_n) rise=1 td=5n
meas tran tb30 when v(ind_p)=v(ind_n) rise=31 td=5n
let f_top = 30/(tb30 - tb0)/1g

let f_low_ghz = $f_bottom_text
let f_high_ghz = f_top
if f_top < f_low_ghz
  let f_low_ghz = f_top
  let f_high_ghz = $f_bottom_text
end
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
.endc
.end
