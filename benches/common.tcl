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
