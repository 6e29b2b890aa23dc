#!/usr/bin/env tclsh
# anp_cal through the stock OpenROAD flow

set root [pwd]
source $root/benches/flow_figures.tcl
source $root/benches/logic_sim.tcl

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "logic_flow: FLOW_HOME is not set to the flow"
    exit 1
}
set flow $env(FLOW_HOME)
set platform $flow/platforms/ihp-sg13g2
if {[info exists env(SIGNOFF_DIR)]} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir $root/build/logic_flow
}
set work $dir/orfs
file delete -force $work
file mkdir $work
set results $work/results/ihp-sg13g2/anp_cal/base
set reports $work/reports/ihp-sg13g2/anp_cal/base
set logs $work/logs/ihp-sg13g2/anp_cal/base

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

proc elapsed {start} {
    return [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Synthesise, place, build the clock tree and route on one core
# The flow's own make lvs fails as installed, so it is not run here.
puts "logic_flow: running the flow in $work"
set start [clock milliseconds]
if {[catch {exec make -C $flow DESIGN_CONFIG=$root/flow/anp_cal/config.mk WORK_HOME=$work \
                 NUM_CORES=1 finish > $dir/flow.log 2>@1} message]} {
    fail "the flow failed, see $dir/flow.log"
}
puts "logic_flow: flow took [elapsed $start] s"

# Run the kit's DRC deck on the final GDS
# Its global density rules are left out: they hold over a whole chip after its fill, and a
# 116 um macro with empty core margins cannot meet them alone.
puts "logic_flow: DRC"
set start [clock milliseconds]
if {[catch {exec klayout -b -rd in_gds=$results/6_final.gds -rd report_file=$dir/drc.lyrdb \
                 -rd densityRules=false -rd threads=1 -r $platform/drc/sg13g2_minimal.lydrc \
                 > $dir/drc.log 2>@1} message]} {
    fail "KLayout DRC failed, see $dir/drc.log"
}
puts "logic_flow: DRC took [elapsed $start] s"

# Time the routed logic at each corner on its own
# The kit's extraction rules hold one RC corner, so the slow corner takes them 11% up and the
# fast one 11% down, to stand in for max and min RC.
set libraries [dict create slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set scales [dict create slow 1.11 fast 0.89]
set electrical 0
foreach corner {slow fast} {
    puts "logic_flow: timing at $corner"
    set scale [dict get $scales $corner]
    set handle [open $dir/sta_$corner.tcl w]
    puts $handle "read_db $results/6_final.odb
read_liberty $platform/lib/[dict get $libraries $corner]
set sta_recovery_removal_checks_enabled 1
read_sdc $root/flow/anp_cal/anp_cal.sdc
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $dir/$corner.spef
read_spef $dir/$corner.spef
set_propagated_clock \[all_clocks\]
puts \"check_setup begin\"
check_setup -verbose
puts \"check_setup end\"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -digits 3
puts \"electrical begin\"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts \"electrical end\"
source $root/flow/anp_cal/output_sources.tcl
check_output_sources {gen_en}"
    close $handle
    if {[catch {exec openroad -exit -no_splash -threads 1 $dir/sta_$corner.tcl > $dir/sta_$corner.log 2>@1} message]} {
        fail "OpenSTA failed at $corner, see $dir/sta_$corner.log"
    }
    set handle [open $dir/sta_$corner.log]
    set log [read $handle]
    close $handle
    if {![regexp {check_setup begin\n(.*)check_setup end} $log -> setup_text]} {
        fail "no constraint check in $dir/sta_$corner.log"
    }
    if {[string trim $setup_text] ne ""} {
        fail "constraint check at $corner: [string trim $setup_text]"
    }
    if {[regexp -line {^.*(\[ERROR|Error).*$} $log line]} {
        fail "$corner: $line"
    }
    if {![regexp {electrical begin\n(.*)electrical end} $log -> electrical_text]} {
        fail "no electrical check in $dir/sta_$corner.log"
    }
    set electrical [expr {$electrical + [regexp -all -line {\(VIOLATED\)$} $electrical_text]}]
    if {[regexp -all -line {^outputs decoded = \d+$} $log] != 1} {
        fail "no output trace in $dir/sta_$corner.log"
    }
    regexp -line {^outputs decoded = (\d+)$} $log -> decoded
    if {[catch {
        lappend setup_slacks [worst_slack $dir/sta_$corner.log max]
        lappend hold_slacks [worst_slack $dir/sta_$corner.log min]
    } message]} {
        fail $message
    }
    puts "logic_flow: $corner setup slack [lindex $setup_slacks end] ns, hold slack [lindex $hold_slacks end] ns"
}

# Run the logic bench on the routed netlist
# The cell models' timing checks are left out by Icarus, which runs the netlist without delays.
set netlist_dir $dir/netlist_sim
file mkdir $netlist_dir
if {[catch {run_logic_bench $root $netlist_dir logic_flow \
                [list $results/6_final.v $flow/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v]} netlist]} {
    fail "logic bench on the netlist: $netlist"
}
puts "logic_flow: routed netlist [dict get $netlist cases] cases, [dict get $netlist failures] failures,\
      [dict get $netlist reset_unknowns] unknown outputs after reset"

# Collect the violations
if {[catch {
    set route [route_violations $reports/5_route_drc.rpt]
    set antenna [antenna_violations $logs/5_2_route.log]
    set drc [drc_items $dir/drc.lyrdb]
} message]} {
    fail $message
}
puts "logic_flow: $route routing, $antenna antenna, $drc DRC and $electrical slew, capacitance or fanout violations"

puts "setup_slack_ns = [lowest $setup_slacks]"
puts "hold_slack_ns = [lowest $hold_slacks]"
puts "violations = [expr {$route + $antenna + $drc + $electrical}]"
puts "outputs_decoded = $decoded"
puts "netlist_failures = [dict get $netlist failures]"
puts "netlist_reset_unknowns = [dict get $netlist reset_unknowns]"
