#!/usr/bin/env tclsh
# Trim code sweep against the SAR

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup cal_sweep]

# Code times after the SAR's calibration
# A code whose change flips three or more bits, or follows the SAR's code, rings for about 3 ns
# (the LO envelope and the output network), so it gets 3.5 ns. A two-bit change gets 1.75 ns.
set start 68e-9
set durations {}
for {set code 0} {$code < 32} {incr code} {
    if {$code % 8 == 0} {
        lappend durations 3.5e-9
    } elseif {$code % 4 == 0} {
        lappend durations 1.75e-9
    } else {
        lappend durations 1.3e-9
    }
}
write_file $dir/sweep.sp [calibrate_and_sweep $root $dir "cal_sweep calibration then a 32-code sweep" \
    $start $durations]

# Simulate and measure
# The window of 0.85 ns holds four LO cycles down to 4.7 GHz. A short code still moves by up to
# 0.17 mV over 0.1 ns at its window (typical), so only a larger change counts as settling.
cd $dir
run_ngspice $dir sweep.sp
if {[catch {exec python3 $root/benches/post/mismatch_post.py sweep_wave.txt --start $start \
        --durations [join $durations ,] --window 0.85e-9 --earlier 0.1e-9 --moving 0.3e-3 \
        --vddd $env(SIGNOFF_VDDD) 2>@1} result]} {
    puts stderr "cal_sweep: measurement failed: $result"
    exit 1
}
puts $result
