* mixer swing and LO feedthrough into the output network
.include $ROOT/benches/models/output.spice
.include $ROOT/build/xschem/anp_bias.spice

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* shared reference, its other outputs loaded as their blocks' mirror inputs
xbias vdd vss ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias
xload1 ib_dly1 ib_dly1 vss vss sg13_lv_nmos w=4u l=1u ng=2
xload2 ib_dly2 ib_dly2 vss vss sg13_lv_nmos w=4u l=1u ng=2
xload3 ib_shp ib_shp vss vss sg13_lv_nmos w=4u l=1u ng=2
xload4 ib_ota1 ib_ota1 vss vss sg13_lv_nmos w=4u l=1u ng=2
xload5 ib_ota2 ib_ota2 vss vss sg13_lv_nmos w=4u l=1u ng=2
xload6 ib_vco ib_vco vss vss sg13_lv_nmos w=4u l=1u ng=2
xload7 ib_dac ib_dac vss vss sg13_lv_nmos w=4u l=1u ng=2

* 5.3 GHz LO, 0.3 V a side around vdd, through 50 ohm
vlop lo_p_src 0 sin({vdd} 0.3 5.3g)
vlon lo_n_src 0 sin({vdd} -0.3 5.3g)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* One lf lobe of 0.15 V a side around 0.82 V from 5 ns, 100 ps edges
.param lf_cm=0.82 lf_step=0.15
vlfp lf_p_src 0 pulse({lf_cm} {lf_cm + lf_step} 5n 100p 100p 0.4n 100n)
vlfn lf_n_src 0 pulse({lf_cm} {lf_cm - lf_step} 5n 100p 100p 0.4n 100n)
rlfp lf_p_src lf_p 50
rlfn lf_n_src lf_n 50

* mixer, enabled, its tails balanced by its own split tail pair alone
xdut vdd vss lf_p lf_n lo_p lo_n rf_p rf_n tail_a tail_b ib_mix vdd anp_mixer
xout rf_p rf_n vdd ant_p ant_n bench_output

.save v(ant_p) v(ant_n)
.tran 2p 8n 0 2p

.control
set num_threads=1
run
let vout = v(ant_p) - v(ant_n)

* swing over the lobe and its ringing
let top = -1e9
let bottom = 1e9
meas tran top max vout from=4.9n to=8n
meas tran bottom min vout from=4.9n to=8n
if top lt -1e8 | bottom gt 1e8
  echo "error: a swing measure failed"
  quit 1
end
let swing = top - bottom
if swing le 0
  echo "error: no output swing"
  quit 1
end

* LO line at the antenna over ten whole periods before the lobe, once the network has settled
let f_lo = 5.3e9
let t0 = 3n
let t1 = t0 + 10/f_lo
let in_phase = vout*cos(2*pi*f_lo*time)
let quadrature = vout*sin(2*pi*f_lo*time)
let sum_i = 0
let sum_q = 0
meas tran sum_i integ in_phase from=$&t0 to=$&t1
meas tran sum_q integ quadrature from=$&t0 to=$&t1
let lo_vpp = 4*sqrt(sum_i^2 + sum_q^2)/(t1 - t0)
* The schematic is exactly symmetric and has no line at all, so the figure is floored at 1 pV.
if lo_vpp lt 1e-12
  let lo_vpp = 1e-12
end
let swing_mvpp = 1000*swing
let feedthrough_db = 20*log10(lo_vpp/swing)
echo "LO line at the antenna: $&lo_vpp V peak to peak"
echo "swing_mvpp = $&swing_mvpp"
echo "feedthrough_db = $&feedthrough_db"
.endc

.end
