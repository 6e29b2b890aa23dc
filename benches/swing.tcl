#!/usr/bin/env tclsh
# Pulse swing at the antenna on channel 60

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup swing]

# Place the LO on channel 60, the generator sending alternate bits at mid-code
set search [channel_search $root $dir]

# Measure the pulses launched after the VCO's wake
if {[catch {exec python3 $root/benches/post/swing_post.py --wave [dict get $search wave] \
        --vdd $env(SIGNOFF_VDD) 2>@1} result]} {
    puts stderr "swing: measurement failed: $result"
    exit 1
}
puts $result
puts "vtune_v = [format %.4f [dict get $search vtune]]"
puts "f_search_ghz = [format %.5f [expr {[dict get $search f_hz] / 1e9}]]"
