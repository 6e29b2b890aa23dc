# Figures from the flow's reports

# Count the detailed router's violations in its final report
# The router writes an empty report when it leaves none.
proc route_violations {path} {
    if {![file exists $path]} {
        error "no route report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: } $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs|bbox|comment|cell)} $line]} {
            error "unread line in $path: $line"
        }
    }
    return $count
}

# Take the last antenna check of a log
proc antenna_violations {path} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $text]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "no antenna check in $path"
    }
    return [expr {max([lindex $nets end], [lindex $pins end])}]
}

# Count the items of a KLayout report database
proc drc_items {path} {
    if {![file exists $path]} {
        error "no DRC report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "$path is not a whole report database"
    }
    if {[regexp {<items\s*/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "$path has no items section"
    }
    return [regexp -all {<item>} $items]
}

# Read the worst slack that report_worst_slack printed
proc worst_slack {path kind} {
    if {![file exists $path]} {
        error "no timing log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines of worst slack $kind in $path"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || abs($value) > 1e3} {
        error "worst slack $kind in $path reads $value"
    }
    return $value
}

# Lowest of a list of numbers
proc lowest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
        if {$value < $result} {
            set result $value
        }
    }
    return $result
}
