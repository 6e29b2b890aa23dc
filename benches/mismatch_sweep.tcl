#!/usr/bin/env tclsh
# Trim code sweep and calibration of one mismatch sample

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup mismatch_sweep]

# Calibrate until ready near 67 ns, then step the 32 codes 2 ns apart from 68 ns
set start 68e-9
set step 2e-9
set codes 32
write_file $dir/sweep.sp [calibrate_and_sweep $root $dir "mismatch_sweep calibration then a 32-code sweep" \
    $start [lrepeat $codes $step]]

# Simulate and measure
cd $dir
run_ngspice $dir sweep.sp
if {[catch {exec python3 $root/benches/post/mismatch_post.py sweep_wave.txt \
        --start $start --step $step --codes $codes --vddd $env(SIGNOFF_VDDD) 2>@1} result]} {
    puts stderr "mismatch_sweep: measurement failed: $result"
    exit 1
}
puts $result
