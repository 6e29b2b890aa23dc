#!/usr/bin/env tclsh
# Trim code sweep against the SAR

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup cal_sweep]

# Timing of the sweep: VCO settling, then 3 ns per code
set settle 10e-9
set step 3e-9
set codes 32

# Common part of both decks
set includes "[core_lines $root $dir]
vdata data 0 0
vtune tune_src 0 0.7"

# Build the code steps: each trim bit from a source with 50 ps edges
set sources ""
set stop [expr {$settle + $codes * $step + 0.5e-9}]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set points "0 0"
    set level 0
    for {set code 0} {$code < $codes} {incr code} {
        set want [expr {($code >> $bit) & 1}]
        if {$want != $level} {
            set edge [expr {$settle + $code * $step}]
            append points " [format %.4g $edge] [expr {$level ? {{vddd}} : 0}]"
            append points " [format %.4g [expr {$edge + 50e-12}]] [expr {$want ? {{vddd}} : 0}]"
            set level $want
        }
    }
    append sources "vcode$bit code$bit 0 pwl($points)\n"
}

# Sweep deck: radio on, generator idle, sampler disconnected as after ready
write_file $dir/sweep.sp "cal_sweep trim code sweep
$includes
$sources
vvco vco_en 0 {vddd}
vmix mix_en 0 {vddd}
vgen gen_en 0 0
vhold hold_en 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
xcore vdd 0 vddd clk data gen_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ vco_en mix_en hold_en cmp_clk half code4 code3 code2 code1 code0 cmp clk_buf anp_txcore
.save v(ant_p) v(ant_n) v(ind_p) v(ind_n)
.tran 2p $stop 0 4p
.control
set wr_singlescale
set wr_vecnames
run
let vout = v(ant_p) - v(ant_n)
let vlo = v(ind_p) - v(ind_n)
wrdata sweep_wave.txt vout vlo
.endc
.end"

# Calibration deck: the SAR alone, until ready
write_file $dir/calibrate.sp "cal_sweep calibration by the SAR
$includes
vrst rst_src 0 pwl(0 0 4.3n 0 4.35n {vddd})
rrst rst_src rst_n 50
vtxen tx_en 0 0
xtx vdd 0 vddd clk data rst_n tx_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ ready code4 code3 code2 code1 code0 anp_tx
.save v(vddd) v(ready) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 2p 70n 0 4p
.control
run
let half_vddd = 0.5 * v(vddd)
let code = (v(code4) gt half_vddd)*16 + (v(code3) gt half_vddd)*8 + (v(code2) gt half_vddd)*4 + (v(code1) gt half_vddd)*2 + (v(code0) gt half_vddd)
let last = length(code) - 1
let sar_code = code\[last\]
let sar_ready = v(ready)\[last\] gt half_vddd\[last\]
echo \"sar_code_value = \$&sar_code\"
echo \"sar_ready_value = \$&sar_ready\"
.endc
.end"

cd $dir
run_ngspice $dir sweep.sp
set log [run_ngspice $dir calibrate.sp]
if {![regexp -line {^sar_code_value = ([0-9.eE+-]+)} $log -> sar_code] ||
    ![regexp -line {^sar_ready_value = ([0-9.eE+-]+)} $log -> sar_ready]} {
    puts stderr "cal_sweep: the calibration run printed no code"
    exit 1
}
if {$sar_ready < 0.5} {
    puts stderr "cal_sweep: ready never rose in the calibration run"
    exit 1
}

# Measure the sweep
if {[catch {exec python3 $root/benches/post/sweep_post.py sweep_wave.txt \
        --start $settle --step $step --codes $codes 2>@1} result]} {
    puts stderr "cal_sweep: sweep measurement failed: $result"
    exit 1
}
puts $result
if {![regexp -line {^best_code = ([0-9]+)} $result -> best_code]} {
    puts stderr "cal_sweep: the sweep measurement printed no best code"
    exit 1
}
set sar_code [expr {int(round($sar_code))}]
puts "sar_code = $sar_code"
puts "code_error_lsb = [expr {abs($sar_code - $best_code)}]"
