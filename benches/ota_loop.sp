OTA loop gain bench

.include $ROOT/spice/anp_pulsegen.spice
.include $ROOT/benches/models/output.spice

* supplies and idle inputs
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vmix vmix 0 {vdd}
va a 0 0
vb b 0 0
vc c 0 0
vdq dq 0 0

* shared bias, its unused outputs into diodes like the blocks' inputs
xbias vbias 0 ib_dly1 ib_dly2 ib_shp ib_ota ib_push ib_vco ib_mix ib_dac anp_bias
xload_dly1 ib_dly1 ib_dly1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_dly2 ib_dly2 ib_dly2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=2

* output network and pulls, idle, with the estimated wire loads of anp_pulsegen
xshaper vdd 0 a b c dq lf_p lf_n hold ib_shp ib_push anp_shaper
xwire_lfp lf_p 0 cparasitic c=10f
xwire_lfn lf_n 0 cparasitic c=10f
xwire_hold hold 0 cparasitic c=5f

* the loop is opened for AC only: the inductor closes it at DC, the capacitor injects
xota vdd 0 fb hold ib_ota anp_ota
lbreak hold fb 1g
cinj fb inj 1
vinj inj 0 dc 0 ac 1

* mixer as the load, LO inputs at the tank's DC and outputs into the bench output network
vmixen mix_en 0 {vddd}
xmix vmix 0 lf_p lf_n vmix vmix rf_p rf_n tail_a tail_b ib_mix mix_en anp_mixer
xout rf_p rf_n vmix ant_p ant_n bench_output
cwp lf_p 0 25f
cwn lf_n 0 25f

.control
ac dec 40 100 10g
let loop = -v(hold)/v(fb)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let dc_gain = loop_db[0]
let ugf = 1e30
let ph = 1e30
meas ac ugf when loop_db=0 fall=1
meas ac ph find loop_ph at=$&ugf
if ugf > 1e29 | ph > 1e29
  echo ota_loop: loop gain never crosses 0 dB, no figures printed
else
  let pm = 180 + ph
  let ugf_mhz = ugf/1e6
  echo phase_margin_deg = $&pm
  echo ugf_mhz = $&ugf_mhz
  echo dc_gain_db = $&dc_gain
end
.endc
.end
