# Drawing procedures shared by the layout scripts

# Coordinates are in um; Magic takes them with a unit suffix
proc um {value} { return "${value}um" }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Draw a single via cut centred at x y, with both metals stretched along dir (h or v)
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {cut x y {dir v}} {
    global via_metals
    set a 0.15; set b 0.11
    if {$dir eq "h"} { set dx $a; set dy $b } else { set dx $b; set dy $a }
    foreach metal $via_metals($cut) {
        rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from one metal up to another, with patches that meet the minimum area between them
proc stack {x y from to {dir v}} {
    if {$dir eq "h"} { set dx 0.28; set dy 0.13 } else { set dx 0.13; set dy 0.28 }
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y $dir
        if {$level > $from} {
            rect metal$level [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}

# Generate each device once and place copies by their centre
array set device_defs {}
set device_count 0
proc device {type x y args} {
    global device_defs device_count
    set key "$type $args"
    if {![info exists device_defs($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type gen_$device_count {*}$args
        set device_defs($key) [instance list celldef gen_$device_count]
        select cell gen_$device_count
        delete
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $device_defs($key) child 0 0
    incr device_count
}

# Source and drain strip centres of a multi-finger device: even strips are drains
proc strip_x {x l nf i} { expr {$x + ($i - $nf / 2.0) * ($l + 0.38)} }

# Substrate tie strip with its metal1, horizontal or vertical by its shape
proc ptap {x0 y0 x1 y1} {
    rect psubdiff $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
}

# Port label on metal in the top cell
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Name an inner net, for readable extracted netlists
proc net_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
