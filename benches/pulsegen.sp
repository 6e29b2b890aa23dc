monocycle generator bench
* post: python3 benches/post/pulsegen_post.py

.include $ROOT/spice/anp_pulsegen.spice
.include $ROOT/benches/models/output.spice
.include $ROOT/benches/models/generator_load.spice

* supplies
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vmix vmix 0 {vdd}
vpw1 pw1 0 {vddd}
vpw0 pw0 0 0

* clock from t = 0, rising at 1 ns + 2k ns, launching on the falling edges
vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 0.95n 2n)
rclk clk_src clk 50

* gen_en is high at the rising edges from 21 to 35 ns: eight launches, 22 to 36 ns
ven en_src 0 pwl(0 0 19.3n 0 19.35n {vddd} 35.3n {vddd} 35.35n 0)
ren en_src gen_en 50

* bits 1 1 0 1 0 0 1 0, each set 0.3 ns after the rising edge before its latch
vdata data_src 0 pwl(0 0 19.3n 0 19.35n {vddd} 23.3n {vddd} 23.35n 0 25.3n 0 25.35n {vddd}
+ 27.3n {vddd} 27.35n 0 31.3n 0 31.35n {vddd} 33.3n {vddd} 33.35n 0)
rdata data_src data 50

xgen vdd 0 clk data gen_en pw1 pw0 lf_p lf_n clk_buf ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 anp_pulsegen

* shared bias and mixer on their own supplies, so idle_ua and burst_ua count the generator's vdd pin alone
vmixen mix_en 0 {vddd}
xload vbias vmix mix_en lf_p lf_n clk_buf ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 generator_load

.save v(lf_p) v(lf_n) v(clk) v(data) v(gen_en) i(vdd)
.tran 2p 40n 0 4p

.control
set wr_singlescale
set wr_vecnames
run

* supply current with gen_en low and over the burst
let idle_i = 1e30
let burst_i = 1e30
meas tran idle_i avg i(vdd) from=10n to=20n
meas tran burst_i avg i(vdd) from=22n to=38n
if idle_i > 1e29 | burst_i > 1e29
  echo pulsegen: supply current not measured, no figures printed
else
  let idle_ua = -idle_i*1e6
  let burst_ua = -burst_i*1e6
  echo idle_ua = $&idle_ua
  echo burst_ua = $&burst_ua
end

* waveform for the post-processing
let lf = v(lf_p) - v(lf_n)
let clk = v(clk)
let data = v(data)
let gen_en = v(gen_en)
wrdata pulsegen_wave.txt lf clk data gen_en
.endc
.end
