anknotchpulse whole transmitter: calibration, wake and an 8-bit burst
.include $ROOT/spice/anp_pulsegen.spice
.include $ROOT/spice/anp_signdet.spice
.include $ROOT/spice/anp_tx.spice
.include $ROOT/benches/models/tank.spice
.include $ROOT/benches/models/output.spice

* Supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* Reference clock and data through 50 ohm, 50 ps edges
* Data and tx_en change 0.3 ns after a rising clock edge, so they meet set-up and hold.
vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vdata data_src 0 pwl(0 0 83.3n 0 83.35n {vddd} 89.3n {vddd} 89.35n 0 91.3n 0 91.35n {vddd}
+ 93.3n {vddd} 93.35n 0)
rdata data_src data 50
* rst_n is released 0.3 ns in, so anp_cal's reset synchroniser lets the sequence start on the
* rising edge at 5 ns.
vrst rst_src 0 pwl(0 0 0.3n 0 0.35n {vddd})
rrst rst_src rst_n 50
vtxen txen_src 0 pwl(0 0 77.3n 0 77.35n {vddd} 99.3n {vddd} 99.35n 0)
rtxen txen_src tx_en 50
vpw1 pw1 0 {vddd}
vpw0 pw0 0 0

* Tuning voltage through its filter resistance
* The operating point is found at vtune_start, and vtune then steps to vtune_v long before the
* VCO is enabled, so the vtune search and this run start from the same solution.
vtune tune_src 0 pwl(0 {vtune_start} 0.1n {vtune_start} 0.15n {vtune_v})
rtune tune_src vtune 1k
.param vtune_start=0.7 vtune_v=0.7

* Transmitter with its tank inductor, output autotransformer and antenna
xtx vdd 0 vddd clk data rst_n tx_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ ready code4 code3 code2 code1 code0 anp_tx
xtank ind_p ind_n vdd bench_tank
xout rf_p rf_n vdd ant_p ant_n bench_output

.save v(ant_p) v(ant_n) v(ind_p) v(ind_n) v(xtx.xcore.lf_p) v(xtx.xcore.lf_n) v(clk) v(data)
+ v(xtx.gen_en) v(xtx.hold_en) v(ready) v(vdd) v(vddd) i(vvdd) i(vvddd)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xtx.cmp) v(xtx.cmp_clk) v(xtx.half)
+ v(xtx.xcore.xsd.hold_p) v(xtx.xcore.xsd.hold_n) v(xtx.xcore.tail_a) v(xtx.xcore.tail_b)

.tran 2p 108n 0 4p

.control
set wr_singlescale
set wr_vecnames
run

* Waveform for the post-processing
let vout = v(ant_p) - v(ant_n)
let vlo = v(ind_p) - v(ind_n)
let lf = v(xtx.xcore.lf_p) - v(xtx.xcore.lf_n)
let clk = v(clk)
let data = v(data)
let gen_en = v(xtx.gen_en)
let hold_en = v(xtx.hold_en)
let ready = v(ready)
let power = -(v(vdd) * i(vvdd) + v(vddd) * i(vvddd))
wrdata tx_wave.txt vout vlo lf clk data gen_en hold_en ready power

* Calibration signals for plots
let cmp = v(xtx.cmp)
let cmp_clk = v(xtx.cmp_clk)
let hold_diff = v(xtx.xcore.xsd.hold_p) - v(xtx.xcore.xsd.hold_n)
let tail_a = v(xtx.xcore.tail_a)
let tail_b = v(xtx.xcore.tail_b)
let code_value = (v(code4) gt 0.5*v(vddd))*16 + (v(code3) gt 0.5*v(vddd))*8 + (v(code2) gt 0.5*v(vddd))*4 + (v(code1) gt 0.5*v(vddd))*2 + (v(code0) gt 0.5*v(vddd))
wrdata cal_wave.txt cmp cmp_clk hold_diff tail_a tail_b code_value

* Calibrated code at the end of the run
let half_vddd = 0.5 * v(vddd)
let code = (v(code4) gt half_vddd)*16 + (v(code3) gt half_vddd)*8 + (v(code2) gt half_vddd)*4 + (v(code1) gt half_vddd)*2 + (v(code0) gt half_vddd)
let cal_code = code[length(code) - 1]
echo "cal_code = $&cal_code"
.endc
.end
