* mixer LO feed-through in quadrature to the trim
.include $ROOT/benches/models/output.spice
.include $ROOT/build/xschem/anp_bias.spice

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* shared reference, its unused outputs loaded as their blocks' mirror inputs
xbias vdd vss ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix_src ib_dac_src anp_bias
xload1 ib_dly1 ib_dly1 vss vss sg13_lv_nmos w=4u l=1u ng=2
xload2 ib_dly2 ib_dly2 vss vss sg13_lv_nmos w=4u l=1u ng=2
xload3 ib_shp ib_shp vss vss sg13_lv_nmos w=4u l=1u ng=2
xload4 ib_ota1 ib_ota1 vss vss sg13_lv_nmos w=4u l=1u ng=2
xload5 ib_ota2 ib_ota2 vss vss sg13_lv_nmos w=4u l=1u ng=2
xload6 ib_vco ib_vco vss vss sg13_lv_nmos w=4u l=1u ng=2
xload7 ib_dac ib_dac vss vss sg13_lv_nmos w=4u l=1u ng=2
vsense ib_mix_src ib_mix 0
vsense_dac ib_dac_src ib_dac 0

* 5.3 GHz LO, 0.3 V a side around vdd, through 50 ohm
vlop lo_p_src 0 sin({vdd} 0.3 5.3g)
vlon lo_n_src 0 sin({vdd} -0.3 5.3g)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* generator idle at its DC level
vlf lf_src 0 0.82
rlfp lf_src lf_p 50
rlfn lf_src lf_n 50

* Trim DAC currents on the tails, equal or one LSB apart as set by step
* dac_share and dac_lsb are the DAC's mid-scale share and step at this corner with 20 uA of
* reference. They follow the DAC reference measured here, as the DAC's own mirror would.
.param step=0
btail_a tail_a vss i = {dac_share + step*dac_lsb/2}*i(vsense_dac)/20u
btail_b tail_b vss i = {dac_share - step*dac_lsb/2}*i(vsense_dac)/20u

xdut vdd vss lf_p lf_n lo_p lo_n rf_p rf_n tail_a tail_b ib_mix vdd anp_mixer
xout rf_p rf_n vdd ant_p ant_n bench_output

.save v(ant_p) v(ant_n) i(vsense)

.control
set num_threads=1
let f_lo = 5.3e9
let t0 = 5n
let t1 = t0 + 20/f_lo
let phasor_i = vector(2)
let phasor_q = vector(2)
let k = 0

* LO line at the antenna with the tails equal, then one LSB apart, over twenty whole periods once
* the network has settled
foreach imbalance 0 1
  alterparam step = $imbalance
  reset
  tran 2p 9.2n 0 2p
  let i_bias = 1e6*mean(i(vsense))
  if i_bias lt 10
    echo "error: the mixer bias is $&i_bias uA, so the reference did not start"
    quit 1
  end
  let vout = v(ant_p) - v(ant_n)
  let in_phase = vout*cos(2*pi*f_lo*time)
  let quadrature = vout*sin(2*pi*f_lo*time)
  let sum_i = -1e9
  let sum_q = -1e9
  meas tran sum_i integ in_phase from=$&t0 to=$&t1
  meas tran sum_q integ quadrature from=$&t0 to=$&t1
  if sum_i eq -1e9 | sum_q eq -1e9
    echo "error: a phasor measure failed"
    quit 1
  end
  let line_i = 2*sum_i/(t1 - t0)
  let line_q = 2*sum_q/(t1 - t0)
  let phasor_i[k] = line_i
  let phasor_q[k] = line_q
  echo "tails $imbalance LSB apart: bias $&i_bias uA, LO line at the antenna $&line_i + j $&line_q V"
  let k = k + 1
end

* The trim moves the line along the step; the part across it no code reaches.
let step_i = phasor_i[1] - phasor_i[0]
let step_q = phasor_q[1] - phasor_q[0]
let step = sqrt(step_i^2 + step_q^2)
if step le 0
  echo "error: one trim code did not move the LO line"
  quit 1
end
let across = abs(phasor_i[0]*step_q - phasor_q[0]*step_i)/step
let along = (phasor_i[0]*step_i + phasor_q[0]*step_q)/step
if across lt 1e-12
  let across = 1e-12
end
let half_lsb_uv = 1e6*step/2
let quadrature_uv = 1e6*across
let in_phase_lsb = along/step
let quadrature_db = 20*log10(across/(step/2))
echo "half_lsb_uv = $&half_lsb_uv"
echo "quadrature_uv = $&quadrature_uv"
echo "in_phase_lsb = $&in_phase_lsb"
echo "quadrature_db = $&quadrature_db"
.endc

.end
