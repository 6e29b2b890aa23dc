bias start-up after a supply ramp

* ramp the supply through a small series resistance
vsup sup 0 pwl(0 0 10n 0 110n {vdd})
rsup sup vdd 2

* place the reference
xbias vdd 0 ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias

* load every output with a block's input diode
vsense ib_vco vco_in 0
xload1 ib_dly1 ib_dly1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload2 ib_dly2 ib_dly2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload3 ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload4 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload5 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload6 vco_in vco_in 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload7 ib_mix ib_mix 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload8 ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=2

.save v(vdd) i(vsense) i(vsup)
.tran 1n 3u

.control
run

* average the last 100 ns
meas tran iend avg i(vsense) from=2.9u to=3u
meas tran isup avg i(vsup) from=2.9u to=3u
if iend < 1e-6
  echo "bias_start: reference did not start"
  quit 1
end

* find when the supply reaches 90 percent
let v90 = 0.9*v(vdd)[length(v(vdd))-1]
meas tran t90 when v(vdd)=$&v90 rise=1

* find the last exit from the 5 percent band
let error = abs(i(vsense)/iend - 1)
meas tran tband when error=0.05 cross=last

* count a current already settled at 90 percent supply as zero
let settle_us = (tband - t90)/1e-6
if settle_us < 0
  let settle_us = 0
end
let iref_ua = iend/1e-6
let supply_ua = -isup/1e-6
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
