# Tests of the output trace, run in openroad

set root [file normalize [file dirname [info script]]/..]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
source $root/flow/anp_cal/output_sources.tcl

puts "reading the test netlist"
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $root/tests/cases/flow/outputs.v
link_design outputs

# gated and gated_flops may be gates, ungated may not
puts "tracing the outputs"
set expected [dict create direct clean inverted clean decoded decoded gated clean \
                  gated_flops decoded ungated decoded]
set report [output_report {gated gated_flops}]
set failed 0
foreach name [dict keys $expected] {
    if {![dict exists $report $name]} {
        puts "FAIL: $name not traced"
        incr failed
        continue
    }
    lassign [dict get $report $name] status text
    if {$status ne [dict get $expected $name]} {
        puts "FAIL: $name from $text is $status, expected [dict get $expected $name]"
        incr failed
    }
}
if {[dict size $report] != [dict size $expected]} {
    puts "FAIL: [dict size $report] outputs traced"
    incr failed
}
if {[check_output_sources {gated gated_flops}] != 3} {
    puts "FAIL: decoded count"
    incr failed
}
puts "[expr {[dict size $expected] + 2 - $failed}] passed, $failed failed"
exit [expr {$failed > 0}]
