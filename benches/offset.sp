* comparator offset of the sign detector

.include $ROOT/spice/anp_signdet.spice

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0
vvload vload 0 {vddd}

* LO frozen with lo_p high, so M1 and M2 of the sampler conduct
vlo_p lo_p_src 0 {vdd+0.3}
rlo_p lo_p_src lo_p 50
vlo_n lo_n_src 0 {vdd-0.3}
rlo_n lo_n_src lo_n 50

* primary at the centre tap, generator idle
vrf_p rf_p_src 0 {vdd}
rrf_p rf_p_src rf_p 50
vrf_n rf_n_src 0 {vdd}
rrf_n rf_n_src rf_n 50

* hold gates on for the whole run
vhold hold_src 0 pwl(0 0 1n 0 1.05n {vddd})
rhold hold_src hold_en 50

* comparator clock, 125 MHz, first rising edge at 9.975 ns
vclk clk_src 0 pulse(0 {vddd} 9.95n 50p 50p 3.95n 8n)
rclk clk_src cmp_clk 50

* slow differential ramp on the sampling nodes, at their 0.42 vdd common mode
* The ramp runs from the first clock edge to the last one, so edge k sees
* ramp_start + k*(ramp_stop - ramp_start)/25.
.param ramp_start=-6m ramp_stop=6.5m
.param t_ramp0=9.975n t_ramp1=209.975n
vin_p in_p_src 0 pwl(0 {0.42*vdd+ramp_start/2} {t_ramp0} {0.42*vdd+ramp_start/2} {t_ramp1} {0.42*vdd+ramp_stop/2})
rin_p in_p_src xdut.xsampler.s_p 50
vin_n in_n_src 0 pwl(0 {0.42*vdd-ramp_start/2} {t_ramp0} {0.42*vdd-ramp_start/2} {t_ramp1} {0.42*vdd-ramp_stop/2})
rin_n in_n_src xdut.xsampler.s_n 50

xdut vdd vss vddd rf_p rf_n lo_p lo_n hold_en cmp_clk cmp anp_signdet

* next stage, the SAR register input
xload_p cmp_load cmp vload vload sg13_lv_pmos w=1u l=0.13u ng=1
xload_n cmp_load cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.save v(cmp) v(vddd) v(xdut.hold_p) v(xdut.hold_n) i(vvddd)

.control
set num_threads=1
let period = 8n
let t_edge0 = 9.975n
let n_edges = 26
let t_stop = t_edge0 + n_edges*period
let t_avg0 = t_edge0 + period
let t_avg1 = t_edge0 + (n_edges - 1)*period
let flip_mv = 0
let flip_ramp = 0
let supply_ua = 0
let coarse_start = -6e-3
let coarse_step = 0.5e-3

* run a coarse pass at 0.5 mV a cycle, then a fine one at 0.05 mV around its flip
let pass = 0
while pass < 2
  tran 5p $&t_stop
  * Read the input on the hold capacitors at each edge, so that kickback still
  * left from the previous decision is part of the input.
  let vdiff = v(xdut.hold_p) - v(xdut.hold_n)
  let threshold = v(vddd)[0]/2
  let found = 0
  let dec_last = -1
  let vin_last = 0
  let k = 0
  while k < n_edges
    let t_in = t_edge0 + k*period
    let t_out = t_in + 3.5n
    let vin_k = 1
    let out_k = -1
    meas tran vin_k find vdiff at=$&t_in
    meas tran out_k find v(cmp) at=$&t_out
    if out_k lt -0.5 | vin_k gt 0.5
      echo "error: measure failed at edge $&k of pass $&pass"
      quit 1
    end
    let dec = out_k gt threshold
    echo "pass $&pass edge $&k: vin_mv $&vin_k decision $&dec"
    if found = 0 & dec_last = 0 & dec = 1
      let flip_mv = 1e3*(vin_last + vin_k)/2
      let flip_ramp = coarse_start + (k - 0.5)*coarse_step
      let found = 1
    end
    let dec_last = dec
    let vin_last = vin_k
    let k = k + 1
  end
  if found = 0
    echo "error: no decision flip in pass $&pass, offset not measured"
    quit 1
  end

  if pass = 0
    meas tran i_avg avg i(vvddd) from=$&t_avg0 to=$&t_avg1
    let supply_ua = -1e6*i_avg
    * Centre the fine ramp on the ramp value that flipped, not on the hold. Kickback can hold
    * the hold a few tenths of a mV off the ramp, which would push the flip out of a narrow window.
    let fine_start = flip_ramp - 0.625e-3
    let fine_stop = flip_ramp + 0.625e-3
    alterparam ramp_start = $&fine_start
    alterparam ramp_stop = $&fine_stop
    reset
  end
  let pass = pass + 1
end

echo "offset_mv = $&flip_mv"
echo "supply_ua = $&supply_ua"
.endc

.end
