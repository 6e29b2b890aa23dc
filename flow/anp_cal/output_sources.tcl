# Trace each output back to the cell that makes it

# Follow buffers and inverters back from a net to the first other cell or to a port
proc output_source {net} {
    while {1} {
        set driver ""
        foreach iterm [$net getITerms] {
            if {[$iterm isOutputSignal]} {
                set driver $iterm
            }
        }
        if {$driver eq ""} {
            foreach bterm [$net getBTerms] {
                if {[$bterm getIoType] eq "INPUT"} {
                    return [list port [$bterm getName]]
                }
            }
            return [list none [$net getName]]
        }
        set inst [$driver getInst]
        set master [[$inst getMaster] getName]
        if {![regexp {^sg13g2_(buf|inv|dlygate)\S*$} $master]} {
            return [list $master [$inst getName]]
        }
        set input [$inst findITerm A]
        if {$input eq "NULL" || $input eq ""} {
            return [list $master [$inst getName]]
        }
        set net [$input getNet]
    }
}

# Judge each output by its source
# An output is clean when it comes from a flop, or, for the ports in gated, from a two-input AND
# of a flop and an input port, where only one input changes at a time.
proc output_report {gated} {
    set block [ord::get_db_block]
    set report {}
    foreach bterm [$block getBTerms] {
        if {[$bterm getIoType] ne "OUTPUT"} {
            continue
        }
        set name [$bterm getName]
        lassign [output_source [$bterm getNet]] master inst
        set clean [regexp {^sg13g2_s?dfrbpq?_\d+$} $master]
        set text "$master $inst"
        if {!$clean && [lsearch -exact $gated $name] >= 0 && [regexp {^sg13g2_and2_\d+$} $master]} {
            set inputs {}
            foreach pin {A B} {
                set iterm [[$block findInst $inst] findITerm $pin]
                lappend inputs [lindex [output_source [$iterm getNet]] 0]
            }
            set text "$text of [join $inputs {, }]"
            set clean [expr {[lsearch -regexp $inputs {^sg13g2_s?dfrbpq?_\d+$}] >= 0
                             && [lsearch -exact $inputs port] >= 0}]
        }
        dict set report $name [list [expr {$clean ? "clean" : "decoded"}] $text]
    }
    return $report
}

# Print the outputs and count those that a decode could glitch
proc check_output_sources {gated} {
    set decoded 0
    set report [output_report $gated]
    foreach name [lsort [dict keys $report]] {
        lassign [dict get $report $name] status text
        puts "output $name from $text: $status"
        if {$status ne "clean"} {
            incr decoded
        }
    }
    puts "outputs decoded = $decoded"
    return $decoded
}
