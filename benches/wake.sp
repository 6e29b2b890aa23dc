VCO wake from the enable edge

.include $ROOT/benches/models/tank.spice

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

* hold vtune at mid-range through 50 ohm
vtune_src tune_src 0 0.6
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

.save v(ind_p) v(ind_n) v(vco_en) i(vvco)
.tran 1p 22n 0 2p

.control
run

* write the envelope for the datasheet
set wr_singlescale
set wr_vecnames
let vlo = v(ind_p) - v(ind_n)
let en = v(vco_en)
wrdata wake_wave.txt vlo en

* find the enable edge at half swing
let en_half = 0.5*v(vco_en)[length(v(vco_en))-1]
meas tran ten when v(vco_en)=$&en_half rise=1

* average the supply current and the period once settled
meas tran ivco avg i(vvco) from=18n to=22n
meas tran tz0 when v(ind_p)=v(ind_n) rise=1 td=12n
meas tran tz40 when v(ind_p)=v(ind_n) rise=41 td=12n
let freq_ghz = 40/(tz40 - tz0)/1g
let idle_ma = -ivco/1m
set t_enable = "$&ten"
set freq_text = "$&freq_ghz"
set idle_text = "$&idle_ma"

* find the envelope peaks on a 1 ps grid
linearize v(ind_p) v(ind_n)
let mag = abs(v(ind_p) - v(ind_n))
let n = length(mag)
let k = 20
let c = mag[k, n-k-1]
let peak = (c gt mag[k-1, n-k-2]) & (c ge mag[k+1, n-k]) & (c ge mag[k-5, n-k-6]) & (c ge mag[k+5, n-k+4]) & (c ge mag[k-20, n-k-21]) & (c ge mag[k+20, n-k+19])
let tc = time[k, n-k-1]

* take the final amplitude over the last 4 ns
let last = peak & (tc ge 18n)
if mean(last) = 0
  echo "wake: no oscillation at the end of the run"
  quit 1
end
let final = mean(c*last)/mean(last)
if final < 0.05
  echo "wake: no oscillation at the end of the run"
  quit 1
end

* find the last peak outside 1 dB of the final amplitude
let out = peak & ((c gt final*1.122) | (c lt final/1.122))
let tout = vecmax(tc*out)
let settle_ns = (tout - $t_enable)/1n
let amp_mv = final/1m

echo "settle_ns = $&settle_ns"
echo "amp_mv = $&amp_mv"
echo "freq_ghz = $freq_text"
echo "idle_ma = $idle_text"
.endc
.end
