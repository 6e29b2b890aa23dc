* anknotchpulse transmitter

* Analog core: every block with its wire loads
.subckt anp_txcore vdd vss vddd clk data gen_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ vco_en mix_en hold_en cmp_clk half code4 code3 code2 code1 code0 cmp clk_buf

* Shared bias
xbias vdd vss ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias

* Monocycle generator
xgen vdd vss clk data gen_en pw1 pw0 lf_p lf_n clk_buf ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2
+ anp_pulsegen

* LC VCO, its tank nodes are the LO
xvco vdd vss ind_p ind_n vtune vco_en ib_vco anp_vco

* Gilbert mixer and trim DAC
xmix vdd vss lf_p lf_n ind_p ind_n rf_p rf_n tail_a tail_b ib_mix mix_en anp_mixer
xdac vdd vss vddd code4 code3 code2 code1 code0 half tail_a tail_b ib_dac anp_trimdac

* Sign detector on the primary
* rf_n is sensed as the positive side, so cmp is high when the code is too high (tail_a heavy)
xsd vdd vss vddd rf_n rf_p ind_p ind_n hold_en cmp_clk cmp anp_signdet

* Estimated wire loads between the blocks
* The drawn mixer and trim DAC carry their own extracted wiring, and the tail nets run only
* between those two cells, so they have no estimated load here.
xwlfp lf_p vss cparasitic c=25f
xwlfn lf_n vss cparasitic c=25f
xwlop ind_p vss cparasitic c=30f
xwlon ind_n vss cparasitic c=30f
xwrfp rf_p vss cparasitic c=30f
xwrfn rf_n vss cparasitic c=30f
xwclk clk_buf vss cparasitic c=20f
.ends anp_txcore

* Transmitter: analog core and calibration logic
.subckt anp_tx vdd vss vddd clk data rst_n tx_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ ready code4 code3 code2 code1 code0
xcore vdd vss vddd clk data gen_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ vco_en mix_en hold_en cmp_clk half code4 code3 code2 code1 code0 cmp clk_buf anp_txcore

* Calibration logic in d_cosim, between explicit bridges
* The 10 ps delays and 50 ps edges stand for the logic's own clock-to-output and output slew.
aadc [clk_buf rst_n tx_en cmp] [d_clk d_rst_n d_tx_en d_cmp] anp_tx_adc
acal [d_clk d_rst_n d_tx_en d_cmp]
+ [d_vco_en d_mix_en d_gen_en d_hold_en d_cmp_clk d_half d_ready d_code4 d_code3 d_code2 d_code1 d_code0]
+ anp_tx_logic
adac [d_vco_en d_mix_en d_gen_en d_hold_en d_cmp_clk d_half d_ready d_code4 d_code3 d_code2 d_code1 d_code0]
+ [vco_en mix_en gen_en hold_en cmp_clk half ready code4 code3 code2 code1 code0] anp_tx_dac
.model anp_tx_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model anp_tx_logic d_cosim(simulation="$ROOT/build/cosim/anp_cal.so" delay=10p)
.model anp_tx_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
.ends anp_tx
