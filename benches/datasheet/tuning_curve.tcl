#!/usr/bin/env tclsh
# VCO tuning curve for the datasheet

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup tuning_curve]

# Take the tuning bench's circuit, without its title and control block
set handle [open $root/benches/tuning.sp]
set deck [string map [list {$ROOT} $root] [read $handle]]
close $handle
set circuit [lindex [regexp -inline {(?s)^[^\n]*\n(.*?)\n\.control} $deck] 1]
if {$circuit eq ""} {
    puts stderr "tuning_curve: no circuit found in benches/tuning.sp"
    exit 1
}

# Step vtune over its range, 30 periods after the amplitude has settled
set control ".control
echo vtune_v freq_ghz > tuning_curve.txt
foreach tune 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vtune_dc = \$tune
  reset
  run
  meas tran t0 when v(ind_p)=v(ind_n) rise=1 td=5n
  meas tran t30 when v(ind_p)=v(ind_n) rise=31 td=5n
  let freq = 30/(t30 - t0)/1g
  echo \$tune \$&freq >> tuning_curve.txt
end
.endc"

write_file $dir/tuning_curve.sp "tuning curve
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$circuit
$control
.end"

# Run and check every point
cd $dir
run_ngspice $dir tuning_curve.sp
set handle [open $dir/tuning_curve.txt]
set lines [lrange [split [string trim [read $handle]] "\n"] 1 end]
close $handle
if {[llength $lines] != 11} {
    puts stderr "tuning_curve: [llength $lines] points of 11"
    exit 1
}
foreach line $lines {
    if {![string is double -strict [lindex $line 1]]} {
        puts stderr "tuning_curve: no frequency in '$line'"
        exit 1
    }
}
puts "points = [llength $lines]"
