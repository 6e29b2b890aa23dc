#!/usr/bin/env tclsh
# Generator start-up from each stored state of its latches

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup startup]

# Split a netlist into its subcircuits, continuation lines joined and comments dropped
proc subcircuits {text} {
    set cells [dict create]
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set cells $name [dict create ports $ports body {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string index [lindex $words 0] 0] eq "x"} {
            dict with cells $name {
                lappend body $words
            }
        }
    }
    return $cells
}

# Flatten a cell into MOS devices and other connections, nets named as ngspice names them
proc flatten {cells cell path netmap} {
    global mos others
    set ports [dict get $cells $cell ports]
    foreach line [dict get $cells $cell body] {
        set nodes {}
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set named {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend named [dict get $netmap $node]
            } else {
                lappend named "$path$node"
            }
        }
        set instance "$path[lindex $line 0]"
        if {[dict exists $cells $model]} {
            set inner [dict create]
            foreach port [dict get $cells $model ports] net $named {
                dict set inner $port $net
            }
            flatten $cells $model "$instance." $inner
        } elseif {[regexp {nmos} $model] && [llength $named] == 4} {
            lappend mos [list $instance n {*}[lrange $named 0 2]]
        } elseif {[regexp {pmos} $model] && [llength $named] == 4} {
            lappend mos [list $instance p {*}[lrange $named 0 2]]
        } else {
            foreach net $named {
                lappend others $net
            }
        }
    }
}

# Generator netlist: anp_pulsegen over the leaf cells under test
set cells [subcircuits "[read_text $env(SIGNOFF_NETLIST)]\n[read_text $root/spice/anp_pulsegen.spice]"]
if {![dict exists $cells anp_pulsegen]} {
    puts stderr "startup: no anp_pulsegen in spice/anp_pulsegen.spice"
    exit 1
}
set top_ports [dict get $cells anp_pulsegen ports]
set top_map [dict create]
foreach port $top_ports {
    dict set top_map $port $port
}
set mos {}
set others {}
flatten $cells anp_pulsegen "xgen." $top_map
puts "startup: anp_pulsegen flattened to [llength $mos] MOS devices"

# Classify the nets: a stack node joins MOS channels alone
set supplies {vdd vss}
array set channel {}
array set gated {}
foreach device $mos {
    lassign $device name type drain gate source
    lappend channel($drain) $device
    lappend channel($source) $device
    set gated($gate) 1
}
foreach net $others {
    set gated($net) 1
}
proc stack_node {net} {
    global supplies top_ports gated
    expr {[lsearch -exact $supplies $net] < 0 && [lsearch -exact $top_ports $net] < 0
          && ![info exists gated($net)]}
}

# Nets reached from one terminal of a device through stack nodes of its own type
proc reach {net type skip} {
    global channel
    if {![stack_node $net]} {
        return [list $net]
    }
    set found {}
    set seen [list $net]
    set queue [list $net]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        foreach device $channel($here) {
            lassign $device name kind drain gate source
            if {$name eq $skip || $kind ne $type} {
                continue
            }
            foreach next [list $drain $source] {
                if {[lsearch -exact $seen $next] >= 0} {
                    continue
                }
                lappend seen $next
                if {[stack_node $next]} {
                    lappend queue $next
                } else {
                    lappend found $next
                }
            }
        }
    }
    return $found
}

# Inverting stages: a gate net with an NMOS path from an output to vss and a PMOS path to vdd
array set half {}
foreach device $mos {
    lassign $device name type drain gate source
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set near [reach $drain $type $name]
    set far [reach $source $type $name]
    foreach {to_rail to_output} [list $far $near $near $far] {
        if {[lsearch -exact $to_rail $rail] < 0} {
            continue
        }
        foreach output $to_output {
            if {[lsearch -exact $supplies $output] < 0 && $output ne $gate} {
                set half($type,$gate,$output) 1
            }
        }
    }
}
array set edges {}
foreach key [array names half n,*] {
    lassign [split $key ,] type gate output
    if {[info exists half(p,$gate,$output)]} {
        lappend edges($gate) [list stage $output]
    }
}

# Pass devices between two signal nets, taken both ways
foreach device $mos {
    lassign $device name type drain gate source
    if {$drain ne $source && ![stack_node $drain] && ![stack_node $source]
            && [lsearch -exact $supplies $drain] < 0 && [lsearch -exact $supplies $source] < 0} {
        foreach {from to} [list $drain $source $source $drain] {
            if {![info exists edges($from)] || [lsearch -exact $edges($from) [list pass $to]] < 0} {
                lappend edges($from) [list pass $to]
            }
        }
    }
}

# Latches: loops of two inverting stages, closed directly or through pass devices
proc loops {start here path outputs stages} {
    global edges latches
    if {![info exists edges($here)]} {
        return
    }
    foreach edge $edges($here) {
        lassign $edge kind next
        set more $stages
        set sides $outputs
        if {$kind eq "stage"} {
            incr more
            lappend sides $next
        }
        if {$more > 2} {
            continue
        }
        if {$next eq $start} {
            if {$more == 2} {
                dict set latches [lsort $sides] 1
            }
            continue
        }
        if {[lsearch -exact $path $next] >= 0 || [llength $path] >= 4} {
            continue
        }
        loops $start $next [concat $path [list $next]] $sides $more
    }
}
set latches [dict create]
foreach net [array names edges] {
    loops $net $net [list $net] {} 0
}
if {[dict size $latches] == 0} {
    puts stderr "startup: no latch found in anp_pulsegen"
    exit 1
}
foreach sides [dict keys $latches] {
    puts "startup: latch [join $sides { / }]"
}

# Starts: every latch with its first side high, then every latch with it low
set vdd $env(SIGNOFF_VDD)
array set initial {a {} b {}}
foreach sides [dict keys $latches] {
    lassign $sides first second
    append initial(a) ".ic v($first)=$vdd v($second)=0\n"
    append initial(b) ".ic v($first)=0 v($second)=$vdd\n"
}

# Deck of one start, loaded and driven as in anp_txcore
# gen_en comes from the logic's 50 ps output and is low through the first two rising edges,
# as anp_cal holds it through reset. It is then high at the eight rising edges from 5 to 19 ns,
# which launch on the falling edges from 6 to 20 ns.
proc deck {label ic} {
    global env root
    return "generator start-up from stored latch states, start $label
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/anp_pulsegen.spice
.include $root/benches/models/output.spice
.include $root/benches/models/generator_load.spice

* supplies and static inputs
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vmix vmix 0 {vdd}
vpw1 pw1 0 {vddd}
vpw0 pw0 0 0
vmixen mix_en 0 {vddd}

* clock rising at 1 ns + 2k ns
vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 0.95n 2n)
rclk clk_src clk 50
vgen gen_en 0 pwl(0 0 3.3n 0 3.35n {vddd} 19.3n {vddd} 19.35n 0)

* bits 1 1 0 1 0 0 1 0, each set 0.3 ns after the rising edge before its latch
vdata data_src 0 pwl(0 0 3.3n 0 3.35n {vddd} 7.3n {vddd} 7.35n 0 9.3n 0 9.35n {vddd}
+ 11.3n {vddd} 11.35n 0 15.3n 0 15.35n {vddd} 17.3n {vddd} 17.35n 0)
rdata data_src data 50

xgen vdd 0 clk data gen_en pw1 pw0 lf_p lf_n clk_buf ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 anp_pulsegen
xload vbias vmix mix_en lf_p lf_n clk_buf ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 generator_load

* stored states
$ic
.save v(lf_p) v(lf_n) v(clk) v(data) v(gen_en)
.tran 2p 23.5n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
let lf = v(lf_p) - v(lf_n)
let clk = v(clk)
let data = v(data)
let gen_en = v(gen_en)
wrdata startup_${label}_wave.txt lf clk data gen_en
.endc
.end"
}

# Run each start and count its pulses
cd $dir
set worst 8
foreach label {a b} {
    write_file $dir/startup_$label.sp [deck $label $initial($label)]
    run_ngspice $dir startup_$label.sp
    if {[catch {exec python3 $root/benches/post/pulsegen_post.py --wave $dir/startup_${label}_wave.txt \
            --vdd $vdd --bits 8 --polarity-only 2>@1} result]} {
        puts stderr "startup: measurement of start $label failed: $result"
        exit 1
    }
    if {![regexp -line {^bits_ok = (\d+)$} $result -> bits]} {
        puts stderr "startup: start $label printed no bit count"
        exit 1
    }
    puts [regsub -all -line {^bits_ok = } $result "bits_ok_$label = "]
    set worst [expr {min($worst, $bits)}]
}
puts "latches = [dict size $latches]"
puts "bits_ok = $worst"
