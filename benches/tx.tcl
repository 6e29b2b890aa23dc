#!/usr/bin/env tclsh
# Whole transmitter on channel 60

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup tx]

# Place the LO on channel 60
set search [channel_search $root $dir]
set vtune [dict get $search vtune]
set search_f [dict get $search f_hz]

# Transmitter deck from benches/tx.sp at the found vtune
set deck [read_text $root/benches/tx.sp]
set deck [string map [list {$ROOT/spice/anp_tx.spice} $dir/anp_tx.spice {$ROOT} $root] $deck]
if {![regsub -line {^\.param vtune_start=.*$} $deck ".param vtune_start=[dict get $search start] vtune_v=$vtune" deck]} {
    puts stderr "tx: benches/tx.sp has no vtune_start parameter"
    exit 1
}
set title_end [string first "\n" $deck]
set deck "[string range $deck 0 $title_end].include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[string range $deck [expr {$title_end + 1}] end]"
write_file $dir/tx.sp $deck
set log [run_ngspice $dir tx.sp]
if {![regexp -line {^cal_code = ([0-9.eE+-]+)} $log -> cal_code]} {
    puts stderr "tx: the transmitter run printed no calibrated code"
    exit 1
}

# Measure the burst
if {[catch {exec python3 $root/benches/post/tx_post.py --wave $dir/tx_wave.txt \
        --vdd $env(SIGNOFF_VDD) 2>@1} result]} {
    puts stderr "tx: measurement failed: $result"
    exit 1
}
puts $result
puts "cal_code = $cal_code"
puts "vtune_v = [format %.4f $vtune]"
puts "f_search_ghz = [format %.5f [expr {$search_f / 1e9}]]"
