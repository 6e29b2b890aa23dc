# anp_mixer layout
source [file dirname [info script]]/common.tcl

# Device sizes of xschem/anp_mixer.sch (w is one finger, nf the fingers of one placed device)
# Each tail is four devices, each side of the input pair four devices and each quad device four units
set tail_w 5;     set tail_l 0.26;  set tail_nf 12
set pair_w 4;     set pair_l 0.13;  set pair_nf 4
set quad_w 4;     set quad_l 0.13;  set quad_nf 2
set deg_w 4;      set deg_l 1.04
# name type w l nf drain gate source
set bias_devices {
    MD0  sg13_lv_nmos 2 1    1 ib_mix  ib_mix  vss
    MD1  sg13_lv_nmos 2 1    5 pref    ib_mix  vss
    MB   sg13_lv_nmos 5 0.26 3 nref    nref    vss
    MEN  sg13_lv_nmos 4 0.13 1 nref    mix_en  ntail
    MOFF sg13_lv_nmos 1 0.13 1 ntail   mix_enb vss
    MIN  sg13_lv_nmos 0.5 0.13 1 mix_enb mix_en vss
    MIP  sg13_lv_pmos 1 0.13 1 mix_enb mix_en  vdd
    MP0  sg13_lv_pmos 4 0.5  2 pref    pref    vdd
    MP1  sg13_lv_pmos 4 0.5  2 nref    pref    vdd
}
set out "build/layout"
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }

load anp_mixer -silent

# Via onto a gate contact, with metal2 exactly as wide as the generator's pad
# A lone pad of a long finger is stretched upwards, away from the strips, to its minimum area.
proc gate_via {x y l} {
    set half [expr {max(0.1, ($l - 0.22) / 2.0)}]
    set top [expr {$y + 0.145}]
    if {$l >= 0.5} { set top [expr {max($top, $y - 0.145 + 0.15 / (2 * $half))}] }
    rect metal2 [expr {$x - $half}] [expr {$y - 0.145}] [expr {$x + $half}] $top
    via via2 $x $y h
}

proc track {x0 x1 y {layer metal3}} {
    rect $layer [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

# Place one core device and drop its strips and gate onto the row's tracks
# even and odd are the track offsets of its drains and sources, gate is top or bottom.
proc core_device {x y w l nf even odd gate} {
    device sg13_lv_nmos $x $y w $w l $l nf $nf conn_gates 1 guard 0
    for {set i 0} {$i <= $nf} {incr i} {
        via via2 [strip_x $x $l $nf $i] [expr {$y + ($i % 2 ? $odd : $even)}] v
    }
    set gy [expr {$y + ($gate eq "top" ? 1 : -1) * ($w / 2.0 + 0.22)}]
    for {set i 0} {$i < $nf} {incr i} {
        gate_via [expr {[strip_x $x $l $nf $i] + ($l + 0.38) / 2.0}] $gy $l
    }
}

proc positions {count pitch} {
    set result {}
    for {set i 0} {$i < $count} {incr i} { lappend result [expr {($i - ($count - 1) / 2.0) * $pitch}] }
    return $result
}

# Widths from the kit's current limits (SG13G2 Process Specification, section 2.15): 2 mA per um
# of Metal2 to Metal5 wider than 0.3 um, 0.6 mA for a 0.2 to 0.3 um line and 0.4 mA per via.
# A trunk carries at most one tail with the whole DAC current on it (2.4 mA), a row track half
# of that, and a tail row's vss track both tails' halves.
set trunk_w 1.4
set track_w 0.6
set vss_track_w 1.0

# Trunks outside the core, mirrored: tail_a and the LO lines on the left, tail_b, the quad
# sources and the RF lines on the right
# The quad source pair and each RF trunk lie between vss shields, so x_p and x_n, and rf_p and
# rf_n, see the same neighbours, and no RF trunk runs beside a quad source trunk.
set core 17.5
array set trunk {tail_a -18.6 lo_p -20.1 lo_n -20.9 lf_p -21.7
                 tail_b 18.6 x_p 21.4 x_n 23.2 rf_p 26.0 rf_n 28.8 lf_n 31.2}
foreach net {tail_a tail_b x_p x_n rf_p rf_n} { set trunk_width($net) $trunk_w }
foreach net {lo_p lo_n lf_p lf_n} { set trunk_width($net) 0.3 }
set source_shield_x {20.0 24.6}
set rf_shield_x {27.4 30.2}
set edge_left -21.7
set edge_right 31.5

# Horizontal line from x0 to x1 with its ends flush
proc line {x0 x1 y width {layer metal3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# Via3 field over the crossing of a track and a trunk, inset for the enclosure
proc via_field {x y width height} {
    set dx [expr {$width / 2.0 - 0.05}]
    set dy [expr {$height / 2.0 - 0.05}]
    rect via3 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Run a row's track across the core to its net's trunk and drop it onto the trunk
# Both quad source tracks run out to the outer one's trunk, so that each runs beside its
# neighbours for the same length.
proc to_trunk {net y width} {
    global trunk trunk_width core
    set half [expr {$trunk_width($net) / 2.0}]
    if {$trunk($net) < 0} {
        line [expr {$core + 0.15}] [expr {$trunk($net) - $half}] $y $width
    } else {
        set end [expr {$trunk($net) + $half}]
        if {$net eq "x_p"} { set end [expr {$trunk(x_n) + $trunk_width(x_n) / 2.0}] }
        line [expr {-$core - 0.15}] $end $y $width
    }
    if {$trunk_width($net) > 0.5} {
        via_field $trunk($net) $y $trunk_width($net) $width
    } else {
        via via3 $trunk($net) $y h
    }
}

proc trunk_line {net y0 y1} {
    global trunk trunk_width
    set half [expr {$trunk_width($net) / 2.0}]
    rect metal4 [expr {$trunk($net) - $half}] $y0 [expr {$trunk($net) + $half}] $y1
}

# Bias buses left of the core, vss wide enough for both tails
set bus_nets {vss ntail nref pref ib_mix mix_en mix_enb vdd}
set vss_bus_w 1.8
set bus(vss) [expr {$edge_left - 0.55 - $vss_bus_w / 2.0}]
set position [expr {$bus(vss) - $vss_bus_w / 2.0 - 0.45}]
foreach net [lrange $bus_nets 1 end] {
    set bus($net) $position
    set position [expr {$position - 0.8}]
}
set bias_x [expr {$position - 4.5}]

# Rows from the degeneration resistor up to the quad
set row_t 0
set row_r [expr {$row_t - 6.6}]
set row_t2 [expr {$row_t + 6.2}]
set row_p1 [expr {$row_t2 + 6.6}]
set row_p2 [expr {$row_p1 + 5.4}]
set row_q1 [expr {$row_p2 + 6.1}]
set row_q2 [expr {$row_q1 + 5.4}]
set tail_gate_offset [expr {$tail_w / 2.0 + 0.22}]
set gate_offset [expr {$pair_w / 2.0 + 0.22}]

# Substrate ties, and grounded metal3 shields between the rows that must not see each other
# Each shield sits 0.83 um from the gate track it guards: the tail gates of both tail rows, the
# pair's gates on both sides and the LO gates on both sides.
set taps [list [expr {$row_t - 3.55}] [expr {$row_t2 + $tail_gate_offset + 0.83}] \
              [expr {$row_p2 + $gate_offset + 0.83}] [expr {$row_q2 + $gate_offset + 0.83}]]
set shields [concat [list [expr {$row_t + $tail_gate_offset + 0.83}]] [lrange $taps 1 end]]

# Draw the split tails in two rows, ABBA under BAAB, so both tails share one centroid
# The second row swaps the tail tracks, so the tail gate line runs beside tail_a in one row and
# tail_b in the other.
foreach row [list $row_t $row_t2] order {{a b b a} {b a a b}} upper {tail_a tail_b} lower {tail_b tail_a} {
    set tail_track($upper) 1.2
    set tail_track(vss) 0
    set tail_track($lower) -1.2
    foreach x [positions 4 8.6] side $order {
        core_device $x $row $tail_w $tail_l $tail_nf $tail_track(tail_$side) $tail_track(vss) top
    }
    set tail_gate [expr {$row + $tail_gate_offset}]
    foreach net {tail_a tail_b} { to_trunk $net [expr {$row + $tail_track($net)}] $track_w }

    # vss and ntail cross both tail trunks alike
    set stub [expr {$trunk(tail_b) + $trunk_width(tail_b) / 2.0 + 0.3}]
    line [expr {$bus(vss) - $vss_bus_w / 2.0}] $stub $row $vss_track_w
    via_field $bus(vss) $row $vss_bus_w $vss_track_w
    line [expr {$bus(ntail) - 0.15}] $stub $tail_gate 0.3
    via via3 $bus(ntail) $tail_gate h
}

# Draw the input pair in two rows, ABBA over BAAB, lf_p on the top gate bars and lf_n on the
# bottom ones, and join each side's gate lines outside the core
# Each gate line runs beside its own tail track, and both tail tracks run out over both tail
# trunks, so the quad source tracks between them see both tails alike.
set pair_track(tail_a) 1.35
set pair_track(x_p) 0.45
set pair_track(x_n) -0.45
set pair_track(tail_b) -1.35
foreach row [list $row_p1 $row_p2] order {{p n n p} {n p p n}} {
    foreach x [positions 4 5.0] side $order {
        set tail [expr {$side eq "p" ? "a" : "b"}]
        set gate [expr {$side eq "p" ? "top" : "bottom"}]
        core_device $x $row $pair_w $pair_l $pair_nf $pair_track(x_$side) $pair_track(tail_$tail) $gate
    }
    foreach net {x_p tail_a tail_b x_n} { to_trunk $net [expr {$row + $pair_track($net)}] $track_w }
    set span [expr {$trunk(tail_b) + $trunk_width(tail_b) / 2.0}]
    line -$span $span [expr {$row + $pair_track(tail_a)}] $track_w
    line -$span $span [expr {$row + $pair_track(tail_b)}] $track_w
    line [expr {$trunk(lf_p) - 0.15}] [expr {$core + 0.15}] [expr {$row + $gate_offset}] 0.3
    line [expr {-$core - 0.15}] [expr {$trunk(lf_n) + 0.15}] [expr {$row - $gate_offset}] 0.3
    via via3 $trunk(lf_p) [expr {$row + $gate_offset}] h
    via via3 $trunk(lf_n) [expr {$row - $gate_offset}] h
}
trunk_line lf_p [expr {$row_p1 + $gate_offset - 0.28}] [expr {$row_p2 + $gate_offset + 0.28}]
trunk_line lf_n [expr {$row_p1 - $gate_offset - 0.28}] [expr {$row_p2 - $gate_offset + 0.28}]
pin lf_p metal4 $trunk(lf_p) [expr {$row_p1 + $gate_offset}]
pin lf_n metal4 $trunk(lf_n) [expr {$row_p1 - $gate_offset}]

# Draw the quad in two rows of two-finger units, M3 M4 M5 M6 M6 M5 M4 M3
# The rf and the source tracks change places in the second row, so each LO line, on the gate
# bars above and below, sees both rf lines and both sources alike.
array set quad_drain {M3 rf_p M4 rf_n M5 rf_p M6 rf_n}
array set quad_gate {M3 top M4 bottom M5 bottom M6 top}
array set quad_source {M3 x_p M4 x_p M5 x_n M6 x_n}
foreach row [list $row_q1 $row_q2] upper {rf_p rf_n} lower {rf_n rf_p} outer {x_p x_n} inner {x_n x_p} {
    set quad_track($outer) 1.35
    set quad_track($upper) 0.45
    set quad_track($lower) -0.45
    set quad_track($inner) -1.35
    foreach x [positions 8 1.8] name {M3 M4 M5 M6 M6 M5 M4 M3} {
        core_device $x $row $quad_w $quad_l $quad_nf $quad_track($quad_drain($name)) \
            $quad_track($quad_source($name)) $quad_gate($name)
    }
    foreach net {x_p rf_p x_n rf_n} { to_trunk $net [expr {$row + $quad_track($net)}] $track_w }
    to_trunk lo_p [expr {$row + $gate_offset}] 0.3
    to_trunk lo_n [expr {$row - $gate_offset}] 0.3
}

# Run the trunks, both of a pair over the same span, and label the outputs at the top
set top [expr {[lindex $shields end] + 0.8}]
foreach net {x_p x_n} {
    trunk_line $net [expr {$row_p1 - 0.45 - $track_w / 2.0}] [expr {$row_q2 + 1.35 + $track_w / 2.0}]
    net_label $net metal4 $trunk($net) [expr {$row_q2 + 1.35}]
}
foreach net {rf_p rf_n lo_p lo_n} {
    trunk_line $net [expr {$row_q1 - $gate_offset - 0.28}] [expr {$top + 0.15}]
    pin $net metal4 $trunk($net) $top
}
foreach x [concat $source_shield_x $rf_shield_x] {
    set first [expr {[lsearch $source_shield_x $x] >= 0 ? 1 : 2}]
    rect metal4 [expr {$x - 0.3}] [expr {[lindex $shields $first] - 0.15}] [expr {$x + 0.3}] \
        [expr {[lindex $shields 3] + 0.15}]
    foreach y [lrange $shields $first 3] { via_field $x $y 0.6 0.3 }
}

# Draw the degeneration resistor between the tail trunks
device rppd 0 $row_r w $deg_w l $deg_l bar 0
set head [expr {$deg_l / 2.0 + 0.28}]
foreach {y net} [list [expr {$row_r + $head}] tail_a [expr {$row_r - $head}] tail_b] {
    for {set x [expr {-$deg_w / 2.0 + 0.3}]} {$x < $deg_w / 2.0 - 0.2} {set x [expr {$x + 0.6}]} { via via2 $x $y h }
    set half [expr {$trunk_width($net) / 2.0}]
    line [expr {-$deg_w / 2.0 + 0.15}] [expr {$trunk($net) + ($trunk($net) < 0 ? -$half : $half)}] $y 0.3
    line [expr {$deg_w / 2.0 - 0.15}] [expr {$trunk($net) + ($trunk($net) < 0 ? -$half : $half)}] $y 0.3
    via_field $trunk($net) $y $trunk_width($net) 0.3
}
# Both tail trunks run past both gate lines of their side
foreach net {tail_a tail_b} {
    trunk_line $net [expr {$row_r - $head - 0.15}] [expr {$row_p2 + $gate_offset + 0.45}]
    pin $net metal4 $trunk($net) [expr {$row_r - $head}]
}

# Tie the core substrate between the rows, and ground the shields at the vss bus
foreach y $taps {
    ptap [expr {$bus(vss) - 0.5}] [expr {$y - 0.15}] $edge_right [expr {$y + 0.15}]
    stack $bus(vss) $y 1 4 h
}
foreach y $shields {
    line [expr {$bus(vss) - 0.5}] $edge_right $y 0.3
    via via3 $bus(vss) $y h
}
foreach y [lrange $taps 1 end] { line [expr {$bus(vss) - 0.5}] $edge_right $y 0.3 metal2 }

# Shield the ends of the LO trunks from the top of the lf_p line on metal4 too
set y [lindex $shields 2]
rect metal4 [expr {$trunk(lf_p) - 0.3}] [expr {$y - 0.15}] [expr {$trunk(lo_p) + 0.5}] [expr {$y + 0.15}]
via_field [expr {($trunk(lf_p) + $trunk(lo_p)) / 2.0}] $y 1.2 0.3

# Stack the bias devices below the core, each wired to the buses on its right
set y [expr {$row_r - 5.0}]
set bias_top $y
set well_top {}
foreach {name type w l nf drain gate source} $bias_devices {
    set small [expr {$w < 2}]
    set y [expr {$y - $w / 2.0 - ($small ? 1.2 : 0.6)}]
    if {$type eq "sg13_lv_pmos" && $well_top eq ""} {
        set well_top [expr {$y + $w / 2.0 + 1.3}]
    }
    if {$small} {
        device $type $bias_x $y w $w l $l nf 1 viagate 0 botc 0 guard 0
        set d [strip_x $bias_x $l 1 0]
        set s [strip_x $bias_x $l 1 1]
        rect metal2 [expr {$d - 0.11}] [expr {$y - 0.33}] [expr {$d + 0.11}] [expr {$y + 0.33}]
        via via2 $d $y v
        track $d $bus($drain) $y
        set sy [expr {$y - $w / 2.0 - 0.6}]
        rect metal2 [expr {$s - 0.1}] [expr {$sy - 0.15}] [expr {$s + 0.1}] $y
        via via2 $s $sy v
        track $s $bus($source) $sy
        set gy [expr {$y + $w / 2.0 + 0.75}]
        rect metal1 [expr {$bias_x - 0.08}] [expr {$y + $w / 2.0 + 0.14}] [expr {$bias_x + 0.08}] [expr {$gy + 0.15}]
        stack $bias_x $gy 1 3
        track $bias_x $bus($gate) $gy
        foreach {net ny} [list $drain $y $source $sy $gate $gy] { via via3 $bus($net) $ny h }
    } else {
        # Leave long fingers' gates apart: the generator's gate bar comes too close to their strips
        device $type $bias_x $y w $w l $l nf $nf conn_gates [expr {$l < 0.5}] botc 0 guard 0
        for {set i 0} {$i <= $nf} {incr i} {
            via via2 [strip_x $bias_x $l $nf $i] [expr {$y + ($i % 2 ? -0.4 : 0.4)}] v
        }
        set gy [expr {$y + $w / 2.0 + 0.22}]
        for {set i 0} {$i < $nf} {incr i} {
            gate_via [expr {[strip_x $bias_x $l $nf $i] + ($l + 0.38) / 2.0}] $gy $l
        }
        track [strip_x $bias_x $l $nf 0] $bus($drain) [expr {$y + 0.4}]
        track [strip_x $bias_x $l $nf 1] $bus($source) [expr {$y - 0.4}]
        track [strip_x $bias_x $l $nf 0] $bus($gate) $gy
        foreach {net ny} [list $drain [expr {$y + 0.4}] $source [expr {$y - 0.4}] $gate $gy] { via via3 $bus($net) $ny h }
    }
    set y [expr {$y - $w / 2.0 - ($small ? 1.0 : 0.6)}]
    if {$name eq "MD1" || $name eq "MIN"} {
        set y [expr {$y - 0.8}]
        ptap [expr {$bias_x - 4.0}] [expr {$y - 0.15}] $bus(vss) [expr {$y + 0.15}]
        stack $bus(vss) $y 1 4 h
        set y [expr {$y - 0.8}]
    }
}

# Give the pmos devices their well and tie to vdd
set ntap_y [expr {$y - 0.6}]
rect nwell [expr {$bias_x - 4.5}] [expr {$ntap_y - 0.8}] [expr {$bus(vdd) + 0.8}] $well_top
rect nsubdiff [expr {$bias_x - 4.0}] [expr {$ntap_y - 0.15}] [expr {$bus(vdd) + 0.3}] [expr {$ntap_y + 0.15}]
rect metal1 [expr {$bias_x - 4.0}] [expr {$ntap_y - 0.15}] [expr {$bus(vdd) + 0.3}] [expr {$ntap_y + 0.15}]
rect nsc [expr {$bias_x - 3.93}] [expr {$ntap_y - 0.08}] [expr {$bus(vdd) + 0.23}] [expr {$ntap_y + 0.08}]
stack $bus(vdd) $ntap_y 1 4 h

# Run the buses and label the bias ports
foreach net $bus_nets {
    set bus_top [expr {$net eq "vss" ? [lindex $taps end] : ($net eq "ntail" ? $tail_gate : $bias_top)}]
    set half [expr {$net eq "vss" ? $vss_bus_w / 2.0 : 0.15}]
    rect metal4 [expr {$bus($net) - $half}] [expr {$ntap_y - 0.15}] [expr {$bus($net) + $half}] [expr {$bus_top + 0.15}]
}
foreach net {vss vdd ib_mix mix_en} { pin $net metal4 $bus($net) $ntap_y }
foreach net {ntail nref pref mix_enb} { net_label $net metal4 $bus($net) $ntap_y }

# Write the layout
select top cell
drc check
drc catchup
puts "anp_mixer: [drc list count total] Magic DRC errors, $device_count devices"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes], first at [lindex $boxes 0]" }
file mkdir $out
gds write $out/anp_mixer.gds
puts "anp_mixer: wrote $out/anp_mixer.gds"
quit -noprompt
