#!/usr/bin/env tclsh
# Logic bench on a given detector

set root [file normalize [file dirname [info script]]/..]
source $root/benches/logic_sim.tcl
set dir $root/build/test_logic_detector
file mkdir $dir
set failed 0

proc detector {memory noise {leave_out {}}} {
    set values [dict create lsb_mv 4.0 angle_deg 3.0 ft_q_mv 0.2 gain 0.6 offset_mv 2.5 \
                    noise_mv $noise memory $memory]
    set arguments {}
    dict for {name value} $values {
        if {$name ne $leave_out} {
            lappend arguments +$name=$value
        }
    }
    return $arguments
}

proc run {label arguments} {
    global root dir
    puts "test_logic_detector: $label"
    return [run_logic_bench $root $dir test_logic_detector $root/rtl/anp_cal.sv $arguments]
}

proc expect {what ok} {
    global failed
    if {[uplevel 1 [list expr $ok]]} {
        puts "  ok: $what"
    } else {
        puts "  FAIL: $what"
        incr failed
    }
}

# Quiet detector with an offset: every code is the nearest one
set figures [run "quiet detector" [detector 0.0 0.0]]
expect "no failures" {[dict get $figures failures] == 0}
expect "no misses" {[dict get $figures misses] == 0}

# Hold memory of a third: codes move, the sequence does not fail
set figures [run "memory of 0.33" [detector 0.33 0.0]]
expect "no failures" {[dict get $figures failures] == 0}
expect "misses listed" {[dict get $figures misses] > 10}
expect "every case still run" {[dict get $figures cases] >= 123}

# One parameter left out stops the bench
expect "incomplete detector refused" {[catch {run "no memory" [detector 0.0 0.0 memory]}]}

if {$failed} {
    puts "test_logic_detector: $failed failed"
    exit 1
}
puts "test_logic_detector: passed"
