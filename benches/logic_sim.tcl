# Icarus run of the logic bench

# Compile the testbench and the model with the given logic, run it and read its figures
# plusargs carries a measured detector (+lsb_mv= and the others), or nothing for the design's range.
proc run_logic_bench {root dir label logic {plusargs {}}} {
    set sources [concat [list $root/benches/logic_bench.sv $root/model/anp_signdet_model.sv] $logic]
    puts "$label: compiling"
    if {[catch {exec iverilog -g2012 -o $dir/logic_bench {*}$sources > $dir/iverilog.log 2>@1} message]} {
        error "iverilog failed, see $dir/iverilog.log"
    }
    puts "$label: running"
    set start [clock milliseconds]
    if {[catch {exec vvp -n $dir/logic_bench {*}$plusargs > $dir/logic_bench.log 2>@1} message]} {
        error "vvp failed, see $dir/logic_bench.log"
    }
    puts "$label: simulation took [expr {([clock milliseconds] - $start) / 1000.0}] s"
    set handle [open $dir/logic_bench.log]
    set log [read $handle]
    close $handle

    # Show the failed checks and the misses, then read the figures
    foreach line [split $log \n] {
        if {[string match "FAIL:*" $line] || [string match "MISS:*" $line]
                || [string match "*timed out*" $line] || [string match "measured detector:*" $line]} {
            puts $line
        }
    }
    set figures [dict create]
    foreach name {cases failures reset_unknowns misses} {
        set found [regexp -all -line "^$name = (\\d+)\$" $log]
        if {$found != 1} {
            error "the log holds $found lines of $name"
        }
        regexp -line "^$name = (\\d+)\$" $log -> value
        dict set figures $name $value
    }
    return $figures
}
