# Command bench helpers

# Check the environment that signoff gives a command bench
proc bench_setup {label} {
    global env bench_label
    set bench_label $label
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "$label: $name is not set"
            exit 2
        }
    }
    return $env(SIGNOFF_DIR)
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Run one deck and fail on any ngspice error, a stalled step or a logic library not loaded
proc run_ngspice {dir deck} {
    global bench_label
    puts "$bench_label: running $deck"
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $dir/[file rootname $deck].log 2>@1} message]} {
        puts stderr "$bench_label: ngspice failed on $deck: $message"
        exit 1
    }
    puts "$bench_label: $deck took [expr {([clock milliseconds] - $start) / 1000.0}] s"
    set handle [open $dir/[file rootname $deck].log]
    set log [read $handle]
    close $handle
    if {[regexp -line {^(Error|.*[Tt]imestep too small|.*[Cc]annot open|.*failed to load).*$} $log line]} {
        puts stderr "$bench_label: $deck: $line"
        exit 1
    }
    return $log
}

# Lines every transmitter deck starts with: models, cells, upper levels, supplies, clock and
# the bench models. anp_tx is copied with the project's root in its d_cosim path.
proc core_lines {root dir} {
    global env
    set handle [open $root/spice/anp_tx.spice]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    write_file $dir/anp_tx.spice $text
    return [join [list \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/spice/anp_pulsegen.spice" \
        ".include $root/spice/anp_signdet.spice" \
        ".include $dir/anp_tx.spice" \
        ".include $root/benches/models/tank.spice" \
        ".include $root/benches/models/output.spice" \
        ".option method=gear reltol=1e-4" \
        "vvdd vdd 0 {vdd}" \
        "vvddd vddd 0 {vddd}" \
        "vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 0.95n 2n)" \
        "rclk clk_src clk 50" \
        "vpw1 pw1 0 {vddd}" \
        "vpw0 pw0 0 0" \
        "rtune tune_src vtune 1k" \
        "xtank ind_p ind_n vdd bench_tank" \
        "xout rf_p rf_n vdd ant_p ant_n bench_output"] "\n"]
}

# Deck that calibrates with the SAR, then steps every trim code with the sampler disconnected
# A bench selector takes the code and the radio enables from the logic just before ready, so the
# sweep runs on the very devices, and mismatch, that calibrated. Code 0 starts at $start, and
# each code lasts its entry of $durations.
proc calibrate_and_sweep {root dir title start durations} {
    global env bench_label
    set codes [llength $durations]
    set take_over [expr {$start - 0.1e-9}]
    set edges {}
    set edge $start
    foreach duration $durations {
        lappend edges $edge
        set edge [expr {$edge + $duration}]
    }
    set stop [expr {$edge + 0.1e-9}]

    # Code steps, each trim bit from a source with 50 ps edges
    set sources ""
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set points "0 0"
        set level 0
        for {set code 0} {$code < $codes} {incr code} {
            set want [expr {($code >> $bit) & 1}]
            if {$want != $level} {
                set edge [lindex $edges $code]
                append points " [format %.5g $edge] [expr {$level ? {{vddd}} : 0}]"
                append points " [format %.5g [expr {$edge + 50e-12}]] [expr {$want ? {{vddd}} : 0}]"
                set level $want
            }
        }
        append sources "vsweep$bit sweep$bit 0 pwl($points)\n"
    }

    # Transmitter whose logic outputs pass the selector
    set handle [open $root/spice/anp_tx.spice]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set text [string map {
        {.subckt anp_tx vdd vss vddd clk data rst_n tx_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ ready code4 code3 code2 code1 code0}
        {.subckt anp_tx vdd vss vddd clk data rst_n tx_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ ready code4 code3 code2 code1 code0 select sweep4 sweep3 sweep2 sweep1 sweep0}
        {+ [vco_en mix_en gen_en hold_en cmp_clk half ready code4 code3 code2 code1 code0] anp_tx_dac}
        {+ [sar_vco_en sar_mix_en gen_en hold_en cmp_clk half ready sar4 sar3 sar2 sar1 sar0] anp_tx_dac
bvco vco_en vss v = max(v(sar_vco_en, vss), v(select, vss))
bmix mix_en vss v = max(v(sar_mix_en, vss), v(select, vss))
bcode4 code4 vss v = v(select, vss) > {0.5*vddd} ? v(sweep4, vss) : v(sar4, vss)
bcode3 code3 vss v = v(select, vss) > {0.5*vddd} ? v(sweep3, vss) : v(sar3, vss)
bcode2 code2 vss v = v(select, vss) > {0.5*vddd} ? v(sweep2, vss) : v(sar2, vss)
bcode1 code1 vss v = v(select, vss) > {0.5*vddd} ? v(sweep1, vss) : v(sar1, vss)
bcode0 code0 vss v = v(select, vss) > {0.5*vddd} ? v(sweep0, vss) : v(sar0, vss)}
    } $text]
    if {![string match "*bcode0*" $text]} {
        puts stderr "$bench_label: spice/anp_tx.spice no longer has the expected ports and bridges"
        exit 1
    }
    write_file $dir/anp_tx.spice $text

    return "$title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/anp_pulsegen.spice
.include $root/spice/anp_signdet.spice
.include $dir/anp_tx.spice
.include $root/benches/models/tank.spice
.include $root/benches/models/output.spice
.option method=gear reltol=1e-4

* Supplies, clock and static inputs as in the tx bench
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vdata data 0 0
* rst_n is released 0.3 ns in, so anp_cal's reset synchroniser lets the sequence start on the
* rising edge at 5 ns.
vrst rst_src 0 pwl(0 0 0.3n 0 0.35n {vddd})
rrst rst_src rst_n 50
vtxen tx_en 0 0
vpw1 pw1 0 {vddd}
vpw0 pw0 0 0
vtune tune_src 0 0.7
rtune tune_src vtune 1k

* Sweep selector and codes
vselect select 0 pwl(0 0 [format %.5g $take_over] 0 [format %.5g [expr {$take_over + 50e-12}]] {vddd})
$sources
xtx vdd 0 vddd clk data rst_n tx_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ ready code4 code3 code2 code1 code0 select sweep4 sweep3 sweep2 sweep1 sweep0 anp_tx
xtank ind_p ind_n vdd bench_tank
xout rf_p rf_n vdd ant_p ant_n bench_output

.save v(ant_p) v(ant_n) v(ind_p) v(ind_n) v(rf_p) v(rf_n) v(ready) v(vddd)
+ v(xtx.hold_en) v(xtx.cmp) v(xtx.cmp_clk) v(xtx.half)
+ v(xtx.xcore.xsd.hold_p) v(xtx.xcore.xsd.hold_n)
+ v(xtx.xcore.xsd.xsampler.s_p) v(xtx.xcore.xsd.xsampler.s_n)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 2p [format %.5g $stop] 0 4p
.control
set wr_singlescale
set wr_vecnames
run
let vout = v(ant_p) - v(ant_n)
let vlo = v(ind_p) - v(ind_n)
let vrf = v(rf_n) - v(rf_p)
let vs = v(xtx.xcore.xsd.xsampler.s_n) - v(xtx.xcore.xsd.xsampler.s_p)
let hold_diff = v(xtx.xcore.xsd.hold_p) - v(xtx.xcore.xsd.hold_n)
let hold_cm = 0.5 * (v(xtx.xcore.xsd.hold_p) + v(xtx.xcore.xsd.hold_n))
let hold_en = v(xtx.hold_en)
let cmp = v(xtx.cmp)
let cmp_clk = v(xtx.cmp_clk)
let half = v(xtx.half)
let ready = v(ready)
let half_vddd = 0.5 * v(vddd)
let code = (v(code4) gt half_vddd)*16 + (v(code3) gt half_vddd)*8 + (v(code2) gt half_vddd)*4 + (v(code1) gt half_vddd)*2 + (v(code0) gt half_vddd)
wrdata sweep_wave.txt vout vlo vrf vs hold_diff hold_cm hold_en cmp cmp_clk half ready code
.endc
.end"
}
