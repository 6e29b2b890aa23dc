VCO wake from the radio enable, in the transmitter's core at both ends of vtune

.include $ROOT/spice/anp_pulsegen.spice
.include $ROOT/spice/anp_signdet.spice
.include $ROOT/spice/anp_tx.spice
.include $ROOT/benches/models/tank.spice
.include $ROOT/benches/models/output.spice
.param vtune_v=0.1

* Supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* Clock and data through 50 ohm, generator idle, trim at mid-code
vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vdata data 0 0
vgen gen_en 0 0
vpw1 pw1 0 {vddd}
vpw0 pw0 0 0
vhold hold_en 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vc4 code4 0 {vddd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* Tuning voltage through the tx bench's filter resistance
vtune tune_src 0 {vtune_v}
rtune tune_src vtune 1k

* Radio enable as the logic drives it: VCO and mixer together, 50 ps edges
* The shared bias runs throughout, as it does after calibration, and the VCO's and the mixer's
* own mirrors start with the enable.
ven en_src 0 pulse(0 {vddd} 1n 50p 50p 60n 120n)
ren en_src radio_en 50

* Transmitter core with its tank, output network and antenna
xcore vdd 0 vddd clk data gen_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ radio_en radio_en hold_en cmp_clk half code4 code3 code2 code1 code0 cmp clk_buf anp_txcore
xtank ind_p ind_n vdd bench_tank
xout rf_p rf_n vdd ant_p ant_n bench_output

.save v(ind_p) v(ind_n) v(radio_en) i(vvdd)

.control
set wr_singlescale
set wr_vecnames

* Each run's figures are kept as strings, because linearize starts a new plot
foreach vt 0.1 1.1
  alterparam vtune_v = $vt
  reset
  tran 1p 18n 0 2p

  * write the envelope for the datasheet
  let vlo = v(ind_p) - v(ind_n)
  let en = v(radio_en)
  if $vt = 0.1
    wrdata wake_wave_low.txt vlo en
  else
    wrdata wake_wave_high.txt vlo en
  end

  * find the enable edge at half swing and the settled frequency
  let en_half = 0.5*v(radio_en)[length(v(radio_en))-1]
  meas tran ten when v(radio_en)=$&en_half rise=1
  meas tran tz0 when v(ind_p)=v(ind_n) rise=1 td=12n
  meas tran tz20 when v(ind_p)=v(ind_n) rise=21 td=12n
  let freq_ghz = 20/(tz20 - tz0)/1g
  set t_enable = "$&ten"
  set freq_text = "$&freq_ghz"

  * find the envelope peaks on a 1 ps grid
  linearize v(ind_p) v(ind_n)
  let mag = abs(v(ind_p) - v(ind_n))
  let n = length(mag)
  let k = 20
  let c = mag[k, n-k-1]
  let peak = (c gt mag[k-1, n-k-2]) & (c ge mag[k+1, n-k]) & (c ge mag[k-5, n-k-6]) & (c ge mag[k+5, n-k+4]) & (c ge mag[k-20, n-k-21]) & (c ge mag[k+20, n-k+19])
  let tc = time[k, n-k-1]

  * take the final amplitude over the last 4 ns
  let last = peak & (tc ge 14n)
  if mean(last) = 0
    echo "wake: no oscillation at the end of the run at vtune $vt V"
    quit 1
  end
  let final = mean(c*last)/mean(last)
  if final < 0.05
    echo "wake: no oscillation at the end of the run at vtune $vt V"
    quit 1
  end

  * find the last peak outside 1 dB of the final amplitude
  let out = peak & ((c gt final*1.122) | (c lt final/1.122))
  let tout = vecmax(tc*out)
  let settle = (tout - $t_enable)/1n
  let amp = final/1m
  echo "wake at vtune $vt V: settles $&settle ns after the enable, $&amp mV, $freq_text GHz"
  if $vt = 0.1
    echo "settle_low_ns = $&settle"
    echo "amp_low_mv = $&amp"
    echo "freq_low_ghz = $freq_text"
    set settle_low = "$&settle"
  else
    echo "settle_high_ns = $&settle"
    echo "amp_high_mv = $&amp"
    echo "freq_high_ghz = $freq_text"
    set settle_high = "$&settle"
  end
end

* judge the slower end
let settle_at_low = $settle_low
let settle_at_high = $settle_high
let settle_ns = settle_at_low*(settle_at_low ge settle_at_high) + settle_at_high*(settle_at_high gt settle_at_low)
echo "settle_ns = $&settle_ns"
.endc
.end
