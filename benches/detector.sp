* sign detector hold settling and memory through two SAR steps

.include $ROOT/spice/anp_signdet.spice

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvload vload 0 {vddd}

* LO at 5.3 GHz, 0.294 V a side, the smallest VCO swing of the three corners
.param lo_side=0.294 f_lo=5.3e9
vlo_p lo_p_src 0 sin({vdd} {lo_side} {f_lo})
vlo_n lo_n_src 0 sin({vdd} {-lo_side} {f_lo})
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

* residual tone at the primary in the first step only
* A second source in series cancels the tone after 42 LO cycles, just before the first step ends.
.param tone=5m phase=0
vrf_p rfp_tone rfp_src sin({vdd} {tone/2} {f_lo} 0 0 {phase})
vrf_n rfn_tone rfn_src sin({vdd} {-tone/2} {f_lo} 0 0 {phase})
vrf_p_off rfp_src 0 sin(0 {tone/2} {f_lo} {42/f_lo} 0 {phase + 180})
vrf_n_off rfn_src 0 sin(0 {-tone/2} {f_lo} {42/f_lo} 0 {phase + 180})
rrf_p rfp_tone rf_p 50
rrf_n rfn_tone rf_n 50
xwrf_p rf_p 0 cparasitic c=30f
xwrf_n rf_n 0 cparasitic c=30f

* two SAR steps of 8 ns as anp_cal drives steps 2 to 5
* hold_en is low in the first 2 ns of each step and cmp_clk is high in the last 2 ns.
vhold hold_src 0 pwl(0 0 2n 0 2.05n {vddd} 8n {vddd} 8.05n 0 10n 0 10.05n {vddd})
rhold hold_src hold_en 50
vclk clk_src 0 pulse(0 {vddd} 6n 50p 50p 1.95n 8n)
rclk clk_src cmp_clk 50

xdut vdd 0 vddd rf_n rf_p lo_p lo_n hold_en cmp_clk cmp anp_signdet

* next stage, the SAR register input
xload_p cmp_load cmp vload vload sg13_lv_pmos w=1u l=0.13u ng=1
xload_n cmp_load cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

.save v(cmp) v(vddd) v(xdut.hold_p) v(xdut.hold_n)

.control
set num_threads=1

* read the hold just before each comparison, with the tone in phase, in quadrature and absent
let run = 0
let held_1 = vector(3)
let held_2 = vector(3)
let decision_1 = vector(3)
while run < 3
  if run = 1
    alterparam phase = 90
  end
  if run = 2
    alterparam tone = 0
  end
  if run > 0
    reset
  end
  tran 2p 16n 0 4p
  let hold = v(xdut.hold_p) - v(xdut.hold_n)
  meas tran first_held avg hold from=5.8n to=5.95n
  meas tran second_held avg hold from=13.8n to=13.95n
  meas tran first_cmp find v(cmp) at=7.9n
  let held_1[run] = first_held
  let held_2[run] = second_held
  let decision_1[run] = first_cmp gt v(vddd)[0]/2
  echo "run $&run: held $&first_held then $&second_held V, cmp $&first_cmp V"
  let run = run + 1
end

* gain and memory against the tone-free run
let response = held_1[0] - held_1[2]
if abs(response) < 1e-4
  echo "error: the hold did not respond to the tone"
  quit 1
end
let gain = abs(response)/5m
let quadrature = (held_1[1] - held_1[2])/response
let memory_pct = 100*abs(held_2[0] - held_2[2])/abs(response)
let offset_mv = 1e3*held_1[2]
* rf_n is the positive side, so a positive tone leaves the hold negative and cmp low
let sign_ok = (response lt 0) & (decision_1[0] = 0)
echo "detector_gain = $&gain"
echo "hold_memory_pct = $&memory_pct"
echo "quadrature_ratio = $&quadrature"
echo "hold_offset_mv = $&offset_mv"
echo "sign_ok = $&sign_ok"
.endc

.end
