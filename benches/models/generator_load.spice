* Generator load as in anp_txcore
* The shared bias and the mixer run from their own supplies, so that a bench can read the
* generator's supply current alone. The mixer's LO inputs sit at the tank's DC level.
.subckt generator_load vbias vmix mix_en lf_p lf_n clk_buf ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2
xbias vbias 0 ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=2

* calibration logic input on clk_buf
cck clk_buf 0 20f

* mixer, its outputs into the bench output network, and the wiring to its gates
xmix vmix 0 lf_p lf_n vmix vmix rf_p rf_n tail_a tail_b ib_mix mix_en anp_mixer
xout rf_p rf_n vmix ant_p ant_n bench_output
cwp lf_p 0 25f
cwn lf_n 0 25f
.ends generator_load
