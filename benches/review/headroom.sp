mixer headroom with the LO frozen at a crossing

.include $ROOT/benches/models/output.spice

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* shared bias, outputs other than the mixer's and the DAC's into block input diodes
xbias vdd 0 ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias
xload1 ib_dly1 ib_dly1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload2 ib_dly2 ib_dly2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload3 ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload4 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload5 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload6 ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ng=2

* LO at a crossing: both quad gates at the tank's centre tap
vlo lo_src 0 {vdd}
rlop lo_src lo_p 50
rlon lo_src lo_n 50

* lobe peak on the transconductor gates around the generator's common mode
.param lf_cm=0.82 lobe=0.15 code=16
vlfp lfp_src 0 {lf_cm + lobe}
vlfn lfn_src 0 {lf_cm - lobe}
rlfp lfp_src lf_p 50
rlfn lfn_src lf_n 50

* trim code and enables
.param b4={floor(code/16)} b3={floor(code/8) - 2*floor(code/16)} b2={floor(code/4) - 2*floor(code/8)}
.param b1={floor(code/2) - 2*floor(code/4)} b0={code - 2*floor(code/2)}
vc4 code4 0 {b4*vddd}
vc3 code3 0 {b3*vddd}
vc2 code2 0 {b2*vddd}
vc1 code1 0 {b1*vddd}
vc0 code0 0 {b0*vddd}
vhalf half 0 {vddd}
vmix mix_en 0 {vddd}

* mixer and trim DAC into the output network
xmix vdd 0 lf_p lf_n lo_p lo_n rf_p rf_n tail_a tail_b ib_mix mix_en anp_mixer
xdac vdd 0 vddd code4 code3 code2 code1 code0 half tail_a tail_b ib_dac anp_trimdac
xout rf_p rf_n vdd ant_p ant_n bench_output

.control
let worst_tail = 1
let worst_pair = 1
let worst_quad = 1
let worst_unit = 1
let trunk = 0
foreach code_value 0 16 31
  foreach lobe_value 0.15 -0.15
    alterparam code = $code_value
    alterparam lobe = $lobe_value
    reset
    op
    let tail = min(@n.xmix.xmta.nsg13_lv_nmos[vds] - @n.xmix.xmta.nsg13_lv_nmos[vdss], @n.xmix.xmtb.nsg13_lv_nmos[vds] - @n.xmix.xmtb.nsg13_lv_nmos[vdss])
    let pair = min(@n.xmix.xm1.nsg13_lv_nmos[vds] - @n.xmix.xm1.nsg13_lv_nmos[vdss], @n.xmix.xm2.nsg13_lv_nmos[vds] - @n.xmix.xm2.nsg13_lv_nmos[vdss])
    let quad = min(@n.xmix.xm3.nsg13_lv_nmos[vds] - @n.xmix.xm3.nsg13_lv_nmos[vdss], @n.xmix.xm6.nsg13_lv_nmos[vds] - @n.xmix.xm6.nsg13_lv_nmos[vdss])
    let quad = min(quad, @n.xmix.xm4.nsg13_lv_nmos[vds] - @n.xmix.xm4.nsg13_lv_nmos[vdss])
    let quad = min(quad, @n.xmix.xm5.nsg13_lv_nmos[vds] - @n.xmix.xm5.nsg13_lv_nmos[vdss])
    let unit = min(@n.xdac.xmu4_0.nsg13_lv_nmos[vds] - @n.xdac.xmu4_0.nsg13_lv_nmos[vdss], @n.xdac.xmu0_0.nsg13_lv_nmos[vds] - @n.xdac.xmu0_0.nsg13_lv_nmos[vdss])
    let unit = min(unit, @n.xdac.xmuh.nsg13_lv_nmos[vds] - @n.xdac.xmuh.nsg13_lv_nmos[vdss])
    let ta = v(tail_a)
    let tb = v(tail_b)
    echo "code $code_value lobe $lobe_value: tail_a $&ta V, tail_b $&tb V, margins tail $&tail, pair $&pair, quad $&quad, unit $&unit V"
    let worst_tail = min(worst_tail, tail)
    let worst_pair = min(worst_pair, pair)
    let worst_quad = min(worst_quad, quad)
    let worst_unit = min(worst_unit, unit)
  end
end

* Largest DC current on one side of the pair, the current that a tail trunk carries: the whole
* DAC current on one tail at an end code, no lobe
let trunk = 0
foreach code_value 0 31
  alterparam code = $code_value
  alterparam lobe = 0
  reset
  op
  let side = max(@n.xmix.xm1.nsg13_lv_nmos[ids], @n.xmix.xm2.nsg13_lv_nmos[ids])
  let trunk = max(trunk, side)
end
let trunk_ma = 1000*trunk
echo "trunk_ma = $&trunk_ma"
let tail_margin_mv = 1000*worst_tail
let pair_margin_mv = 1000*worst_pair
let quad_margin_mv = 1000*worst_quad
let unit_margin_mv = 1000*worst_unit
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "quad_margin_mv = $&quad_margin_mv"
echo "unit_margin_mv = $&unit_margin_mv"
.endc
.end
