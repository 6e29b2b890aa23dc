#!/usr/bin/env tclsh
# Calibration logic bench in Icarus

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir $root/build/logic_bench
}
file mkdir $dir

# Compile the logic, the detector model and the testbench
puts "logic_bench: compiling"
set sources [list $root/benches/logic_bench.sv $root/model/anp_signdet_model.sv $root/rtl/anp_cal.sv]
if {[catch {exec iverilog -g2012 -Wall -o $dir/logic_bench {*}$sources 2>@1} message]} {
    puts stderr "logic_bench: iverilog failed: $message"
    exit 1
}
if {[string trim $message] ne ""} {
    puts $message
}

# Run it
puts "logic_bench: running"
set start [clock milliseconds]
if {[catch {exec vvp -n $dir/logic_bench > $dir/logic_bench.log 2>@1} message]} {
    puts stderr "logic_bench: vvp failed: $message"
    exit 1
}
puts "logic_bench: simulation took [expr {([clock milliseconds] - $start) / 1000.0}] s"
set handle [open $dir/logic_bench.log]
set log [read $handle]
close $handle

# Show the failed checks, then the figures
foreach line [split $log \n] {
    if {[string match "FAIL:*" $line] || [string match "*timed out*" $line]} {
        puts $line
    }
}
foreach name {cases failures reset_unknowns} {
    set found [regexp -all -line "^$name = (\\d+)\$" $log]
    if {$found != 1} {
        puts stderr "logic_bench: the log holds $found lines of $name"
        exit 1
    }
    regexp -line "^$name = (\\d+)\$" $log -> value
    puts "$name = $value"
}
