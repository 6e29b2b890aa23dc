#!/usr/bin/env tclsh
# Real-number model from block runs, against one transistor run

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup model]
set corner $env(SIGNOFF_CORNER)
set post $root/benches/post/model_post.py
set start_time [clock milliseconds]

# Channel 60 and the tuning points around each corner's expected vtune
set target_hz 5.300e9
array set centre_v {tt 0.69 slow 0.49 fast 0.92}
if {![info exists centre_v($corner)]} {
    set corner tt
}
set tune_points [list [expr {$centre_v($corner) - 0.1}] $centre_v($corner) [expr {$centre_v($corner) + 0.1}]]

proc run_post {args} {
    global post dir
    if {[catch {exec python3 $post {*}$args 2>@1} result]} {
        puts stderr "model: measurement failed: $result"
        exit 1
    }
    return $result
}

proc figure {text name} {
    if {![regexp -line "^$name = (\[0-9.eE+-\]+)" $text -> value]} {
        puts stderr "model: no $name in\n$text"
        exit 1
    }
    return $value
}

# Deck heading shared by the block runs
set header_lines [join [list \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include $root/spice/anp_pulsegen.spice" \
    ".include $root/spice/anp_signdet.spice" \
    ".include $root/benches/models/tank.spice" \
    ".include $root/benches/models/output.spice" \
    ".option method=gear reltol=1e-4" \
    "vvdd vdd 0 {vdd}" \
    "vvddd vddd 0 {vddd}"] "\n"]

# Radio without the generator: bias, VCO, mixer, DAC, detector and output network
# lf comes from bench sources at the generator's idle level, through 50 ohm. The unused
# bias outputs see diode loads as in the tuning bench.
proc radio_lines {} {
    return {xbias vdd 0 ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias
xd1 ib_dly1 ib_dly1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd2 ib_dly2 ib_dly2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd3 ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd4 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd5 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xtank ind_p ind_n vdd bench_tank
xvco vdd 0 ind_p ind_n vtune vco_en ib_vco anp_vco
xmix vdd 0 lf_p lf_n ind_p ind_n rf_p rf_n tail_a tail_b ib_mix mix_en anp_mixer
xdac vdd 0 vddd code4 code3 code2 code1 code0 half tail_a tail_b ib_dac anp_trimdac
xsd vdd 0 vddd rf_n rf_p ind_p ind_n hold_en cmp_clk cmp anp_signdet
xout rf_p rf_n vdd ant_p ant_n bench_output
xwlfp lf_p 0 cparasitic c=25f
xwlfn lf_n 0 cparasitic c=25f
xwlop ind_p 0 cparasitic c=30f
xwlon ind_n 0 cparasitic c=30f
xwrfp rf_p 0 cparasitic c=30f
xwrfn rf_n 0 cparasitic c=30f
vhold hold_en 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vmixen mix_en 0 {vddd}
rtune tune_src vtune 1k
vlfp lfp_src 0 pwl(0 {lf_cm + lf_idle/2} 9.8n {lf_cm + lf_idle/2} 9.9n {lf_cm + lf_idle/2 + 0.15}
+ 12.2n {lf_cm + lf_idle/2 + 0.15} 12.3n {lf_cm + lf_idle/2 - 0.15} 14.6n {lf_cm + lf_idle/2 - 0.15}
+ 14.7n {lf_cm + lf_idle/2 + 0.05})
vlfn lfn_src 0 pwl(0 {lf_cm - lf_idle/2} 9.8n {lf_cm - lf_idle/2} 9.9n {lf_cm - lf_idle/2 - 0.15}
+ 12.2n {lf_cm - lf_idle/2 - 0.15} 12.3n {lf_cm - lf_idle/2 + 0.15} 14.6n {lf_cm - lf_idle/2 + 0.15}
+ 14.7n {lf_cm - lf_idle/2 - 0.05})
rlfp lfp_src lf_p 50
rlfn lfn_src lf_n 50}
}

# Generator: one isolated pulse of each polarity into the mixer
# gen_en is high at every second rising clock edge, so each pulse and its tail stand alone for
# 4 ns. The mixer's LO inputs sit at the tank's DC level, as in the pulsegen bench.
write_file $dir/generator.sp "model generator pulses
$header_lines
xbias vdd 0 ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=2
vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vpw1 pw1 0 {vddd}
vpw0 pw0 0 0
ven en_src 0 pwl(0 0 4.3n 0 4.35n {vddd} 5.6n {vddd} 5.65n 0 8.3n 0 8.35n {vddd} 9.6n {vddd} 9.65n 0)
ren en_src gen_en 50
vdata data_src 0 pwl(0 0 3.3n 0 3.35n {vddd} 7.3n {vddd} 7.35n 0)
rdata data_src data 50
xgen vdd 0 clk data gen_en pw1 pw0 lf_p lf_n clk_buf ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 anp_pulsegen
cck clk_buf 0 20f
vmixen mix_en 0 {vddd}
xmix vdd 0 lf_p lf_n vdd vdd rf_p rf_n tail_a tail_b ib_mix mix_en anp_mixer
xout rf_p rf_n vdd ant_p ant_n bench_output
xwlfp lf_p 0 cparasitic c=25f
xwlfn lf_n 0 cparasitic c=25f
.save v(lf_p) v(lf_n) v(clk) v(data) v(gen_en)
.tran 2p 13.5n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
let lf = v(lf_p) - v(lf_n)
let lf_cm = 0.5 * (v(lf_p) + v(lf_n))
let clk = v(clk)
let data = v(data)
let gen_en = v(gen_en)
wrdata generator_wave.txt lf lf_cm clk data gen_en
.endc
.end"

cd $dir
run_ngspice $dir generator.sp
set generator [run_post generator generator_wave.txt --vdd $env(SIGNOFF_VDD) --out generator.json]
puts $generator
set lf_cm [figure $generator lf_cm_v]
set lf_idle [figure $generator lf_idle_v]

# VCO tuning points and wake, loaded by the mixer and the detector
# Each point starts from the operating point at its vtune, as in the tx bench's search. The
# first run is at the corner's expected vtune and also gives the envelope after enable.
proc tuning_deck {name first points} {
    global dir header_lines lf_cm lf_idle
    set runs ""
    set index $first
    foreach point $points {
        append runs "alterparam vtune_v = [format %.4f $point]
reset
tran 2p 6.5n 0 2p
let vlo = v(ind_p) - v(ind_n)
wrdata tuning_wave_$index.txt vlo
"
        incr index
    }
    write_file $dir/$name "model VCO tuning points
$header_lines
[radio_lines]
.param lf_cm=$lf_cm lf_idle=$lf_idle vtune_v=[lindex $points 0]
vtune tune_src 0 {vtune_v}
ven en_src 0 pwl(0 0 0.5n 0 0.55n {vddd})
ren en_src vco_en 50
vc4 code4 0 {vddd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
.save v(ind_p) v(ind_n)
.control
set wr_singlescale
set wr_vecnames
$runs.endc
.end"
    run_ngspice $dir $name
}
set points [list [lindex $tune_points 1] [lindex $tune_points 0] [lindex $tune_points 2]]
tuning_deck tuning.sp 0 $points

# Add one point where the channel lies outside the first three, at most three times
for {set extra 0} {1} {incr extra} {
    set waves {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend waves tuning_wave_$index.txt
    }
    set tuning [run_post tuning --points [join $points ,] --target $target_hz --out tuning.json {*}$waves]
    if {[regexp -line {^vtune_next_v = ([0-9.eE+-]+)} $tuning -> next]} {
        if {$extra == 3} {
            puts stderr "model: channel 60 is not within the tuning points $points"
            exit 1
        }
        puts "model: [expr {$target_hz / 1e9}] GHz lies outside the tuning points, adding $next V"
        tuning_deck tuning_extra_$extra.sp [llength $points] [list $next]
        lappend points $next
        continue
    }
    break
}
puts $tuning
set vtune [figure $tuning vtune_channel_v]

# Mixer at the channel's vtune: codes 16, 20 and 12 with the generator idle, then static lf
# The lf levels of +0.3, -0.3 and +0.1 V differential give the conversion gain's odd and even
# parts. Each level and code lasts 2.4 ns and is measured over its last 1.2 ns.
write_file $dir/mixer.sp "model mixer conversion and feed-through
$header_lines
[radio_lines]
.param lf_cm=$lf_cm lf_idle=$lf_idle
vtune tune_src 0 $vtune
ven en_src 0 pwl(0 0 0.5n 0 0.55n {vddd})
ren en_src vco_en 50
vc4 code4 0 pwl(0 {vddd} 7.4n {vddd} 7.45n 0 9.8n 0 9.85n {vddd})
vc3 code3 0 pwl(0 0 7.4n 0 7.45n {vddd} 9.8n {vddd} 9.85n 0)
vc2 code2 0 pwl(0 0 5.0n 0 5.05n {vddd} 9.8n {vddd} 9.85n 0)
vc1 code1 0 0
vc0 code0 0 0
.save v(ind_p) v(ind_n) v(rf_p) v(rf_n) v(ant_p) v(ant_n)
.tran 2p 17n 0 2p
.control
set wr_singlescale
set wr_vecnames
run
let vlo = v(ind_p) - v(ind_n)
let vprim = v(rf_p) - v(rf_n)
let vout = v(ant_p) - v(ant_n)
wrdata mixer_wave.txt vlo vprim vout
.endc
.end"

# Output network from the primary, loaded by the idle mixer and the detector
write_file $dir/network.sp "model output network
$header_lines
[radio_lines]
.param lf_cm=$lf_cm lf_idle=$lf_idle
vtune tune_src 0 $vtune
vvcoen vco_en 0 0
vc4 code4 0 {vddd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
iin rf_n rf_p dc 0 ac 1
.control
ac lin 101 3g 8g
let zprim = v(rf_p) - v(rf_n)
let zout = v(ant_p) - v(ant_n)
let zprim_re = real(zprim)
let zprim_im = imag(zprim)
let zout_re = real(zout)
let zout_im = imag(zout)
set wr_singlescale
set wr_vecnames
wrdata network_ac.txt zprim_re zprim_im zout_re zout_im
.endc
.end"

# Detector: a tone at the primary in phase, then in quadrature, with the LO of the VCO's amplitude
# The hold connects at 0.5 ns and the comparator fires 6 ns into each 8 ns period, as in a SAR
# step. The tone is cancelled after 45 LO cycles (8.49 ns, the period's end) by a second source
# in series, so the held value at the next comparison is the hold's memory of it. As anp_cal
# does, hold_en falls for the first 2 ns of the second step, which equalises the hold.
set lo_amplitude [figure $tuning lo_amplitude_v]
write_file $dir/detector.sp "model sign detector
$header_lines
.param tone=5m phase=0 lo_side=[expr {$lo_amplitude / 2.0}]
vlop lop_src 0 sin({vdd} {lo_side} $target_hz)
vlon lon_src 0 sin({vdd} {-lo_side} $target_hz)
rlop lop_src lo_p 50
rlon lon_src lo_n 50
vrfp rfp_tone rfp_src sin({vdd} {tone/2} $target_hz 0 0 {phase})
vrfn rfn_tone rfn_src sin({vdd} {-tone/2} $target_hz 0 0 {phase})
vrfp_off rfp_src 0 sin(0 {tone/2} $target_hz {45/$target_hz} 0 {phase + 180})
vrfn_off rfn_src 0 sin(0 {-tone/2} $target_hz {45/$target_hz} 0 {phase + 180})
rrfp rfp_tone rf_p 50
rrfn rfn_tone rf_n 50
vhold hold_src 0 pwl(0 0 0.5n 0 0.55n {vddd} 8.5n {vddd} 8.55n 0 10.5n 0 10.55n {vddd})
rhold hold_src hold_en 50
vcmpclk cmp_src 0 pulse(0 {vddd} 6.5n 50p 50p 1.95n 8n)
rcmpclk cmp_src cmp_clk 50
xsd vdd 0 vddd rf_n rf_p lo_p lo_n hold_en cmp_clk cmp anp_signdet
xwrfp rf_p 0 cparasitic c=30f
xwrfn rf_n 0 cparasitic c=30f
.save v(lo_p) v(lo_n) v(rf_p) v(rf_n) v(xsd.hold_p) v(xsd.hold_n)
.control
set wr_singlescale
set wr_vecnames
alterparam phase = 0
alterparam tone = 5m
reset
tran 2p 16.5n 0 4p
let vlo = v(lo_p) - v(lo_n)
let vprim = v(rf_p) - v(rf_n)
let hold = v(xsd.hold_p) - v(xsd.hold_n)
wrdata detector_wave_0.txt vlo vprim hold
alterparam phase = 90
reset
tran 2p 8.5n 0 4p
let vlo = v(lo_p) - v(lo_n)
let vprim = v(rf_p) - v(rf_n)
let hold = v(xsd.hold_p) - v(xsd.hold_n)
wrdata detector_wave_1.txt vlo vprim hold
alterparam tone = 0
reset
tran 2p 8.5n 0 4p
let vlo = v(lo_p) - v(lo_n)
let vprim = v(rf_p) - v(rf_n)
let hold = v(xsd.hold_p) - v(xsd.hold_n)
wrdata detector_wave_2.txt vlo vprim hold
.endc
.end"

# Noise estimates from .noise at the operating point
# The sampler and hold with the switches of one phase on give the detector's noise at the hold.
# The delay cell is held at its switching point by its input, so the noise at the ramp node
# over the ramp's slope is the edge jitter. A lone rppd resistor shows that the kit's
# poly resistors make noise. KLU is not used, because it breaks .noise.
write_file $dir/noise.sp "model noise estimates
$header_lines
vlop lo_p 0 {vdd+0.3}
vlon lo_n 0 {vdd-0.3}
vrfp rfp_src 0 dc {vdd} ac 1
vrfn rfn_src 0 {vdd}
rrfp rfp_src rf_p 300
rrfn rfn_src rf_n 300
vhold hold_en 0 {vddd}
vcmpclk cmp_clk 0 0
xsd vdd 0 vddd rf_n rf_p lo_p lo_n hold_en cmp_clk cmp anp_signdet
xbias vdd 0 ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias
xd2 ib_dly2 ib_dly2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd3 ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd4 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd5 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd6 ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd7 ib_mix ib_mix 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd8 ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=2
vpw1 pw1 0 {vddd}
vpw0 pw0 0 0
vstep in_step 0 pwl(0 0 0.5n 0 0.55n {vdd})
vin in_src in_step dc 0 ac 1
rin in_src in 50
xdelay vdd 0 in out pw1 pw0 ib_dly1 anp_delay
xnext out 0 cparasitic c=3f
vrnoise rn_src 0 dc 0 ac 1
xrpoly rn_src rn 0 rppd w=0.5e-6 l=98e-6 b=0
crpoly rn 0 1p
.control
tran 1p 3n 0 1p
meas tran t_trip when v(xdelay.ramp_n)=v(xdelay.ramp) rise=1
meas tran v_trip find v(xdelay.ramp) at=t_trip
let v_above = v_trip + 0.05
let v_below = v_trip - 0.05
meas tran t_above when v(xdelay.ramp)=v_above fall=1
meas tran t_below when v(xdelay.ramp)=v_below fall=1
let slope = 0.1 / (t_below - t_above)
echo \"delay_trip_v = \$&v_trip\"
echo \"delay_slope_v_per_s = \$&slope\"
set trip_text = \"\$&v_trip\"
dc vin 0.3 1.0 0.002
meas dc vin_switch when v(xdelay.ramp)=\$trip_text fall=1
echo \"delay_switch_input_v = \$&vin_switch\"
alter vin dc = \$&vin_switch
noise v(xdelay.ramp) vin dec 20 1e5 1e11
echo \"delay_noise_v = \$&onoise_total\"
noise v(xsd.hold_p, xsd.hold_n) vrfp dec 20 1e5 1e11
echo \"hold_noise_v = \$&onoise_total\"
noise v(rn) vrnoise dec 20 1e3 1e11
echo \"poly_noise_v = \$&onoise_total\"
.endc
.end"

run_ngspice $dir mixer.sp
run_ngspice $dir network.sp
run_ngspice $dir detector.sp
set noise_log [run_ngspice $dir noise.sp]
set noise_args {}
foreach name {delay_slope_v_per_s delay_noise_v hold_noise_v poly_noise_v} {
    lappend noise_args --$name [figure $noise_log $name]
}

# Model parameters from the block runs
set parameters [run_post parameters --dir $dir --vtune $vtune --target $target_hz \
    --temp $env(SIGNOFF_TEMP) {*}$noise_args --out model_params.json --sv model_params.txt]
puts $parameters

# Logic bench cases on this corner's measured detector
# A case that ends off the nearest code is printed as a miss and counted in logic_misses.
source $root/benches/logic_sim.tcl
file mkdir $dir/logic
set detector_args [list +lsb_mv=[figure $parameters lsb_mv] +angle_deg=[figure $parameters detector_angle_deg] \
    +ft_q_mv=[figure $parameters ft_q_mv] +gain=[figure $parameters detector_gain] \
    +offset_mv=[figure $parameters detector_offset_mv] +noise_mv=[figure $parameters detector_noise_mv] \
    +memory=[expr {[figure $parameters hold_memory_pct] / 100.0}]]
if {[catch {run_logic_bench $root $dir/logic model $root/rtl/anp_cal.sv $detector_args} logic]} {
    puts stderr "model: logic bench: $logic"
    exit 1
}
foreach name {cases failures reset_unknowns misses} {
    puts "logic_$name = [dict get $logic $name]"
}

# Model: its own calibration with anp_cal, then the check run's pattern at that code
# Verilator builds the model, because Icarus takes minutes over the long train.
set model_dir $dir/sv
file mkdir $model_dir
set sources [list $root/model/anp_tx_model.sv $root/model/anp_signdet_model.sv $root/rtl/anp_cal.sv \
    $root/model/anp_tx_model_tb.sv]
puts "model: building the model with Verilator"
if {[catch {exec verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module anp_tx_model_tb \
        --Mdir $model_dir/obj_dir -o anp_tx_model_tb {*}$sources > $model_dir/verilator.log 2>@1} message]} {
    puts stderr "model: verilator failed: $message (see $model_dir/verilator.log)"
    exit 1
}
proc run_model {args} {
    global model_dir dir
    puts "model: running the model with $args"
    if {[catch {exec $model_dir/obj_dir/anp_tx_model_tb +params=$dir/model_params.txt {*}$args 2>@1} result]
            || [regexp -line {%Fatal|%Error} $result]} {
        puts stderr "model: the model run failed: $result"
        exit 1
    }
    return $result
}
set calibration [run_model +mode=calibrate]
puts [regsub -all -line {^- .*$\n?} $calibration {}]
set code [figure $calibration model_cal_code]
run_model +mode=check +code=$code +wave=$dir/model_check.txt

# Transistor run at the model's code: generator, VCO, mixer, DAC and output network
# The LO wakes from 0.5 ns, the residual is measured with the generator idle, and bits 1 0 1 1
# are launched at 6, 8, 10 and 12 ns. The detector is connected but idle, as after ready.
set bits {}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend bits "vc$bit code$bit 0 [expr {(($code >> $bit) & 1) ? {{vddd}} : 0}]"
}
write_file $dir/check.sp "model check on transistors at code $code
[core_lines $root $dir]
vtune tune_src 0 $vtune
ven en_src 0 pwl(0 0 0.5n 0 0.55n {vddd})
ren en_src vco_en 50
vmix mix_en 0 {vddd}
vgen gen_src 0 pwl(0 0 4.3n 0 4.35n {vddd} 11.6n {vddd} 11.65n 0)
rgen gen_src gen_en 50
vdata data_src 0 pwl(0 0 3.3n 0 3.35n {vddd} 5.3n {vddd} 5.35n 0 7.3n 0 7.35n {vddd})
rdata data_src data 50
vhold hold_en 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
[join $bits \n]
xcore vdd 0 vddd clk data gen_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ vco_en mix_en hold_en cmp_clk half code4 code3 code2 code1 code0 cmp clk_buf anp_txcore
.save v(ant_p) v(ant_n) v(ind_p) v(ind_n) v(rf_p) v(rf_n) v(clk) v(gen_en) v(data) v(xcore.lf_p) v(xcore.lf_n)
.tran 2p 14.5n 0 2p
.control
set wr_singlescale
set wr_vecnames
run
let vout = v(ant_p) - v(ant_n)
let vlo = v(ind_p) - v(ind_n)
let vprim = v(rf_p) - v(rf_n)
let lf = v(xcore.lf_p) - v(xcore.lf_n)
let clk = v(clk)
let gen_en = v(gen_en)
let data = v(data)
wrdata check_wave.txt vout vlo vprim lf clk gen_en data
.endc
.end"
run_ngspice $dir check.sp

# Long bit-balanced train after 100 ns of idle, and the calibration record on the model
run_model +mode=train +code=$code +wave=$dir/model_train.txt

# Mismatch samples at this corner for the calibration record's spreads
# Each sample is its own ngspice run on the kit's mismatch section of this corner's MOS models with
# a fixed seed, since a run keeps its draw across reset. The mixer and DAC see the LO from 50 ohm
# sources at the VCO's amplitude, which leaves out the VCO's wake, and give the in-phase zero and
# the quadrature in LSB. The detector alone gives the comparator's offset at the hold from a ramp
# of 0.5 mV a comparison over -6 to 6.5 mV, the offset bench's first pass.
set mismatch_samples 8
set handle [open $env(SIGNOFF_HEADER)]
set header_text [read $handle]
close $handle
if {![regexp -nocase -line {^\.lib\s+(\S+cornerMOSlv\.lib)\s+(mos_\w+)\s*$} $header_text -> lv_library mos_section]} {
    puts stderr "model: no cornerMOSlv.lib section in $env(SIGNOFF_HEADER)"
    exit 1
}
set handle [open $lv_library]
set library_text [read $handle]
close $handle
if {![regexp -nocase -line "^\\.LIB\\s+${mos_section}_mismatch\\s*\$" $library_text]} {
    puts stderr "model: $lv_library has no ${mos_section}_mismatch section"
    exit 1
}
set mismatch_header [regsub -line {(cornerMOSlv\.lib\s+mos_\w+?)\s*$} $header_text {\1_mismatch}]
puts "model: mismatch samples on ${mos_section}_mismatch, seeds 101 to [expr {100 + $mismatch_samples}]"

set mismatch_waves {}
set mismatch_offsets {}
for {set sample 1} {$sample <= $mismatch_samples} {incr sample} {
    set seed [expr {100 + $sample}]
    if {[regexp {seed=\d+} $mismatch_header]} {
        set sample_header [regsub -all {seed=\d+} $mismatch_header seed=$seed]
    } else {
        set sample_header "$mismatch_header\n.option seed=$seed"
    }
    write_file $dir/mismatch_header_$sample.spice $sample_header
    set sample_lines [string map [list $env(SIGNOFF_HEADER) $dir/mismatch_header_$sample.spice] $header_lines]

    # Feed-through at code 16 from 0 to 3.4 ns, then code 20
    write_file $dir/mismatch_mixer_$sample.sp "model mismatch sample $sample: mixer and DAC
$sample_lines
.param lf_cm=$lf_cm lf_idle=$lf_idle lo_side=[expr {$lo_amplitude / 2.0}]
xbias vdd 0 ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias
xd1 ib_dly1 ib_dly1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd2 ib_dly2 ib_dly2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd3 ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd4 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd5 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd6 ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ng=2
vlop lop_src 0 sin({vdd} {lo_side} $target_hz)
vlon lon_src 0 sin({vdd} {-lo_side} $target_hz)
rlop lop_src ind_p 50
rlon lon_src ind_n 50
xmix vdd 0 lf_p lf_n ind_p ind_n rf_p rf_n tail_a tail_b ib_mix mix_en anp_mixer
xdac vdd 0 vddd code4 code3 code2 code1 code0 half tail_a tail_b ib_dac anp_trimdac
xsd vdd 0 vddd rf_n rf_p ind_p ind_n hold_en cmp_clk cmp anp_signdet
xout rf_p rf_n vdd ant_p ant_n bench_output
xwlfp lf_p 0 cparasitic c=25f
xwlfn lf_n 0 cparasitic c=25f
xwrfp rf_p 0 cparasitic c=30f
xwrfn rf_n 0 cparasitic c=30f
vhold hold_en 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vmixen mix_en 0 {vddd}
vlfp lfp_src 0 {lf_cm + lf_idle/2}
vlfn lfn_src 0 {lf_cm - lf_idle/2}
rlfp lfp_src lf_p 50
rlfn lfn_src lf_n 50
vc4 code4 0 {vddd}
vc3 code3 0 0
vc2 code2 0 pwl(0 0 3.4n 0 3.45n {vddd})
vc1 code1 0 0
vc0 code0 0 0
.save v(ind_p) v(ind_n) v(rf_p) v(rf_n)
.tran 2p 7n 0 2p
.control
set wr_singlescale
set wr_vecnames
run
let vlo = v(ind_p) - v(ind_n)
let vprim = v(rf_p) - v(rf_n)
wrdata mismatch_mixer_$sample.txt vlo vprim
.endc
.end"
    run_ngspice $dir mismatch_mixer_$sample.sp
    lappend mismatch_waves $dir/mismatch_mixer_$sample.txt

    # Comparator offset: a ramp at the sampling nodes with the LO frozen and the hold connected
    # The ramp sits at the sampler's 0.42 vdd common mode and spans about three times the
    # largest offset sigma seen at any corner, in 0.74 mV steps.
    write_file $dir/mismatch_offset_$sample.sp "model mismatch sample $sample: comparator offset
$sample_lines
.param ramp_start=-9m ramp_stop=9.5m
vlo_p lo_p_src 0 {vdd+0.3}
rlo_p lo_p_src lo_p 50
vlo_n lo_n_src 0 {vdd-0.3}
rlo_n lo_n_src lo_n 50
vrf_p rf_p_src 0 {vdd}
rrf_p rf_p_src rf_p 50
vrf_n rf_n_src 0 {vdd}
rrf_n rf_n_src rf_n 50
vhold hold_src 0 pwl(0 0 1n 0 1.05n {vddd})
rhold hold_src hold_en 50
vclk clk_src 0 pulse(0 {vddd} 9.95n 50p 50p 3.95n 8n)
rclk clk_src cmp_clk 50
vin_p in_p_src 0 pwl(0 {0.42*vdd+ramp_start/2} 9.975n {0.42*vdd+ramp_start/2} 209.975n {0.42*vdd+ramp_stop/2})
rin_p in_p_src xsd.xsampler.s_p 50
vin_n in_n_src 0 pwl(0 {0.42*vdd-ramp_start/2} 9.975n {0.42*vdd-ramp_start/2} 209.975n {0.42*vdd-ramp_stop/2})
rin_n in_n_src xsd.xsampler.s_n 50
xsd vdd 0 vddd rf_p rf_n lo_p lo_n hold_en cmp_clk cmp anp_signdet
xload_p cmp_load cmp vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xload_n cmp_load cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
.save v(cmp) v(xsd.hold_p) v(xsd.hold_n)
.control
tran 5p 215n
let vdiff = v(xsd.hold_p) - v(xsd.hold_n)
let found = 0
let dec_last = -1
let vin_last = 0
let k = 0
while k < 26
  let t_in = 9.975n + k*8n
  let t_out = t_in + 3.5n
  meas tran vin_k find vdiff at=\$&t_in
  meas tran out_k find v(cmp) at=\$&t_out
  let dec = out_k gt 0.6
  if found = 0 & dec_last = 0 & dec = 1
    let flip_mv = 1e3*(vin_last + vin_k)/2
    let found = 1
  end
  let dec_last = dec
  let vin_last = vin_k
  let k = k + 1
end
if found = 0
  echo \"error: no decision flip, offset not measured\"
  quit 1
end
echo \"sample_offset_mv = \$&flip_mv\"
.endc
.end"
    set offset_log [run_ngspice $dir mismatch_offset_$sample.sp]
    lappend mismatch_offsets [figure $offset_log sample_offset_mv]
}
set spreads [run_post spreads --offsets=[join $mismatch_offsets ,] {*}$mismatch_waves]
puts $spreads

# Calibration record: feed-through and comparator offset drawn with this corner's spreads
run_model +mode=record +draws=1000 +record=$dir/record.txt \
    +offset_sigma_mv=[figure $spreads offset_sigma_mv] +zero_sigma_lsb=[figure $spreads zero_sigma_lsb] \
    +quad_sigma_lsb=[figure $spreads quad_sigma_lsb]

# Compare and report
set result [run_post compare --dir $dir --vdd $env(SIGNOFF_VDD) --code $code]
puts $result
puts [run_post train --wave $dir/model_train.txt --plot $dir/model_lo_tone.png --corner $env(SIGNOFF_CORNER)]
puts [run_post record --record $dir/record.txt --params $dir/model_params.json]
puts "model: whole bench took [expr {([clock milliseconds] - $start_time) / 1000.0}] s"
