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

# Channel 60, the search's tolerance and its start at each corner
# A corner without its own start, such as a crossing, starts from the typical one.
proc channel_search {root dir} {
    global env bench_label
    set target_hz 5.300e9
    set tolerance_hz 1.5e6
    set tries 5
    array set start_v {tt 0.69 slow 0.49 fast 0.92}
    array set start_slope {tt 1.8e9 slow 1.8e9 fast 1.8e9}
    set corner $env(SIGNOFF_CORNER)
    if {![info exists start_v($corner)]} {
        set corner tt
    }

    # Search on the corner's nominal models
    # A mismatch sample uses the typical corner's vtune, because a separate deck would draw other
    # mismatch than the transmitter run, so its search runs on the nominal models of its corner.
    set header [read_text $env(SIGNOFF_HEADER)]
    set nominal [regsub -all -line {^(\.lib\s+\S+\s+\S+)_mismatch\s*$} $header {\1}]
    set sample [expr {$nominal ne $header}]
    write_file $dir/search_header.spice $nominal
    set core [string map [list $env(SIGNOFF_HEADER) $dir/search_header.spice] [core_lines $root $dir]]

    # Search deck: radio on from 0.5 ns and the generator sending alternate bits, as in a burst
    # Every step starts from the operating point at vtune_start. The LO is measured 8 to 10 ns
    # after the enable, when it is within about 1 MHz of its settled frequency. The step is held to
    # 2 ps as in the transmitter run, because the LO's simulated frequency falls by about 20 MHz at
    # the 4 ps steps that an oscillator alone would take. The last step's waveform is kept.
    write_file $dir/search.sp "vtune search for channel 60
$core
vtune tune_src 0 pwl(0 {vtune_start} 0.1n {vtune_start} 0.15n {vtune_v})
.param vtune_start=$start_v($corner) vtune_v=$start_v($corner)
vdata data_src 0 pulse(0 {vddd} 1.3n 50p 50p 1.95n 4n)
rdata data_src data 50
ven en_src 0 pwl(0 0 0.5n 0 0.55n {vddd})
ren en_src vco_en 50
vmix mix_en 0 {vddd}
vgen gen_en 0 pwl(0 0 0.3n 0 0.35n {vddd})
vhold hold_en 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vc4 code4 0 {vddd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
xcore vdd 0 vddd clk data gen_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ vco_en mix_en hold_en cmp_clk half code4 code3 code2 code1 code0 cmp clk_buf anp_txcore
.save v(ind_p) v(ind_n) v(ant_p) v(ant_n) v(xcore.lf_p) v(xcore.lf_n) v(clk) v(data) v(gen_en)
.control
let target = $target_hz
let tolerance = $tolerance_hz
let v_now = $start_v($corner)
let v_last = 0
let f_last = 0
let slope = $start_slope($corner)
let n = 0
let done = 0
let f_now = 0
while n lt $tries
  alterparam vtune_v = \$&v_now
  reset
  tran 2p 11.2n 0 2p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(ind_p)=v(ind_n) rise=1 td=8.5n
  meas tran t_last when v(ind_p)=v(ind_n) rise=11 td=8.5n
  if t_first lt 0 | t_last lt 0
    echo \"search: no oscillation at vtune \$&v_now V\"
    break
  end
  let f_now = 10/(t_last - t_first)
  echo \"search: vtune \$&v_now V gives \$&f_now Hz\"
  if abs(f_now - target) lt tolerance
    let done = 1
    break
  end
  if n gt 0
    let slope = (f_now - f_last)/(v_now - v_last)
  end
  let v_last = v_now
  let f_last = f_now
  let v_now = v_now + (target - f_now)/slope
  if v_now lt 0.1 | v_now gt 1.1
    echo \"search: vtune \$&v_now V is outside 0.1 to 1.1 V\"
    break
  end
  let n = n + 1
end
echo \"search_done = \$&done\"
echo \"search_vtune = \$&v_now\"
echo \"search_f = \$&f_now\"
set wr_singlescale
set wr_vecnames
let vout = v(ant_p) - v(ant_n)
let lf = v(xcore.lf_p) - v(xcore.lf_n)
let clk = v(clk)
let data = v(data)
let gen_en = v(gen_en)
wrdata search_wave.txt vout lf clk data gen_en
.endc
.end"

    cd $dir
    set log [run_ngspice $dir search.sp]
    if {![regexp -line {^search_done = ([0-9.eE+-]+)} $log -> done] ||
        ![regexp -line {^search_vtune = ([0-9.eE+-]+)} $log -> vtune] ||
        ![regexp -line {^search_f = ([0-9.eE+-]+)} $log -> search_f]} {
        puts stderr "$bench_label: the vtune search printed no result"
        exit 1
    }
    if {$done < 0.5} {
        puts stderr "$bench_label: the vtune search did not reach [expr {$target_hz / 1e9}] GHz within [expr {$tolerance_hz / 1e6}] MHz"
        exit 1
    }
    puts "$bench_label: vtune [format %.4f $vtune] V gives [format %.4f [expr {$search_f / 1e9}]] GHz\
        [expr {$sample ? {on the nominal models} : {}}]"
    return [dict create vtune $vtune f_hz $search_f start $start_v($corner) wave $dir/search_wave.txt]
}
