#!/usr/bin/env tclsh
# Design review runs: sampler loading and sensing angle

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup review]

proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\[-0-9.eE+\]+)" $log -> value]} {
        puts stderr "review: no value of $name"
        exit 1
    }
    return $value
}

set common "[core_lines $root $dir]
[join [list \
    "vvco vco_en 0 {vddd}" \
    "vmix mix_en 0 {vddd}" \
    "vcmpclk cmp_clk 0 0" \
    "vhalf half 0 0" \
    "xcore vdd 0 vddd clk data gen_en pw1 pw0 vtune ind_p ind_n rf_p rf_n" \
    "+ vco_en mix_en hold_en cmp_clk half code4 code3 code2 code1 code0 cmp clk_buf anp_txcore"] "\n"]"

cd $dir

# Swing of a burst with the hold capacitors connected and disconnected
# Data changes 0.3 ns after each rising edge from 21 ns: 1 1 0 1 0 0 1 0.
set burst_data "pwl(0 0 19.3n 0 19.35n {vddd} 23.3n {vddd} 23.35n 0 25.3n 0 25.35n {vddd}
+ 27.3n {vddd} 27.35n 0 31.3n 0 31.35n {vddd} 33.3n {vddd} 33.35n 0)"
set swing {}
foreach hold {1 0} {
    write_file $dir/swing_$hold.sp "review: burst swing with hold_en at $hold
$common
vtune tune_src 0 0.7
vgen gen_en 0 pwl(0 0 19.3n 0 19.35n {vddd})
vdata data 0 $burst_data
vhold hold_en 0 [expr {$hold ? {{vddd}} : 0}]
vc4 code4 0 {vddd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
.save v(ant_p) v(ant_n)
.tran 2p 40n 0 4p
.control
run
let vout = v(ant_p) - v(ant_n)
meas tran vout_max max vout from=21n to=39n
meas tran vout_min min vout from=21n to=39n
let swing_value = (vout_max - vout_min) * 1000
echo \"swing_value = \$&swing_value\"
.endc
.end"
    set log [run_ngspice $dir swing_$hold.sp]
    lappend swing [figure $log swing_value]
}
lassign $swing swing_connected swing_disconnected
puts "swing_connected_mvpp = $swing_connected"
puts "swing_disconnected_mvpp = $swing_disconnected"
puts "sampler_loss_db = [expr {20.0 * log10($swing_disconnected / $swing_connected)}]"

# Sensing angle: trim step, then in-phase and quadrature injections at rf
# Each segment lasts 10 ns: code 8, code 24, code 24 with an in-phase current, code 24 with a
# quadrature current. The injected currents are bench stimuli proportional to the LO.
foreach {label vtune} {low 0.53 mid 0.7 high 0.93} {
    write_file $dir/angle_$label.sp "review: sensing angle at vtune $vtune
$common
vtune tune_src 0 $vtune
vgen gen_en 0 0
vdata data 0 0
vhold hold_en 0 {vddd}
vc4 code4 0 pwl(0 0 22n 0 22.05n {vddd})
vc3 code3 0 pwl(0 {vddd} 22n {vddd} 22.05n {vddd})
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vin_i in_i 0 pwl(0 0 32n 0 32.05n 1 42n 1 42.05n 0)
vin_q in_q 0 pwl(0 0 42n 0 42.05n 1)
binj rf_p rf_n i = 40u * (v(in_i) * (v(ind_p) - v(ind_n)) + v(in_q) * ddt(v(ind_p) - v(ind_n)) / (2 * 3.14159 * 5.3e9))
.save v(rf_p) v(rf_n) v(ind_p) v(ind_n) v(xcore.xsd.hold_p) v(xcore.xsd.hold_n)
.tran 2p 52n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
let vrf = v(rf_n) - v(rf_p)
let vlo = v(ind_p) - v(ind_n)
let hold = v(xcore.xsd.hold_p) - v(xcore.xsd.hold_n)
wrdata angle_$label.txt vrf vlo hold
.endc
.end"
    run_ngspice $dir angle_$label.sp
    if {[catch {exec python3 $root/benches/post/angle_post.py angle_$label.txt 2>@1} result]} {
        puts stderr "review: angle measurement failed: $result"
        exit 1
    }
    puts $result
}
