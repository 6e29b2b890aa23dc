#!/usr/bin/env tclsh
# Tests of the flow's figures

set root [file normalize [file dirname [info script]]/..]
source $root/benches/flow_figures.tcl
set cases $root/tests/cases/flow
set failed 0
set passed 0

proc expect {name script value} {
    global failed passed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL: $name: $result"
        incr failed
    } elseif {$result != $value} {
        puts "FAIL: $name: $result, expected $value"
        incr failed
    } else {
        incr passed
    }
}

proc expect_error {name script} {
    global failed passed
    if {[catch {uplevel 1 $script} result]} {
        incr passed
    } else {
        puts "FAIL: $name: read $result where an error was expected"
        incr failed
    }
}

puts "routing report"
expect "two violations" {route_violations $cases/route_drc_two.rpt} 2
expect "empty report" {route_violations $cases/route_drc_empty.rpt} 0
expect_error "garbled report" {route_violations $cases/route_drc_garbled.rpt}
expect_error "missing report" {route_violations $cases/none.rpt}

puts "antenna check"
expect "last check" {antenna_violations $cases/route_antenna.log} 2
expect_error "no check" {antenna_violations $cases/route_no_antenna.log}
expect_error "missing log" {antenna_violations $cases/none.log}

puts "DRC report"
expect "three items" {drc_items $cases/drc_three.lyrdb} 3
expect "no items" {drc_items $cases/drc_none.lyrdb} 0
expect_error "cut report" {drc_items $cases/drc_cut.lyrdb}
expect_error "missing report" {drc_items $cases/none.lyrdb}

puts "slack"
expect "setup" {worst_slack $cases/sta_met.log max} 0.1165
expect "hold" {worst_slack $cases/sta_met.log min} 0.1293
expect "negative setup" {worst_slack $cases/sta_negative.log max} -0.25
expect_error "two setup lines" {worst_slack $cases/sta_twice.log max}
expect_error "not a number" {worst_slack $cases/sta_garbled.log max}
expect_error "missing log" {worst_slack $cases/none.log min}

puts "worst of the corners"
expect "lower first" {lowest {-0.1 0.3}} -0.1
expect "lower last" {lowest {0.3 -0.1}} -0.1
expect_error "no values" {lowest {}}
expect_error "not a number" {lowest {0.2 abc}}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
