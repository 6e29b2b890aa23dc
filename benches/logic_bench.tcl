#!/usr/bin/env tclsh
# Calibration logic bench in Icarus

set root [pwd]
source $root/benches/logic_sim.tcl
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir $root/build/logic_bench
}
file mkdir $dir

if {[catch {run_logic_bench $root $dir logic_bench $root/rtl/anp_cal.sv} figures]} {
    puts stderr "logic_bench: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
