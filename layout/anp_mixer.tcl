# anp_mixer layout
source [file dirname [info script]]/common.tcl

# Device sizes of xschem/anp_mixer.sch (w is one finger, nf the fingers of one placed device)
# Each tail is four devices, the input pair two devices a side and each quad device four units
set tail_w 5;     set tail_l 0.26;  set tail_nf 12
set pair_w 4;     set pair_l 0.13;  set pair_nf 8
set quad_w 4;     set quad_l 0.13;  set quad_nf 2
set deg_w 4;      set deg_l 2.6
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

# Core trunks: the LO lines on the left, the quad sources and RF lines on the right
# No LO track crosses or runs beside a quad source trunk, because LO coupled unequally into
# x_p and x_n is commutated into a differential 2f_LO tone that no trim code cancels.
set core 17.5
foreach {net offset} {tail_a -1.0 lo_p -1.8 lo_n -2.6 tail_b 1.0 x_p 1.8 x_n 2.6 rf_p 3.4 rf_n 4.2} {
    set trunk($net) [expr {$offset < 0 ? -$core + $offset : $core + $offset}]
}

# Run a row's track across the core to its net's trunk
proc to_trunk {net y} {
    global trunk core
    track [expr {$trunk($net) < 0 ? $core : -$core}] $trunk($net) $y
    via via3 $trunk($net) $y h
}
set edge_left [expr {-$core - 4.2}]
set edge_right [expr {$core + 5.0}]

# Bias buses left of the core
set bus_nets {vss ntail nref pref ib_mix mix_en mix_enb vdd}
set position [expr {-$core - 5.0}]
foreach net $bus_nets {
    set bus($net) $position
    set position [expr {$position - 0.8}]
}
set bias_x [expr {$position - 4.5}]

# Rows from the degeneration resistor up to the quad
set row_t 0
set row_r [expr {$row_t - 6.6}]
set row_t2 [expr {$row_t + 6.2}]
set row_p [expr {$row_t2 + 6.6}]
set row_q1 [expr {$row_p + 6.1}]
set row_q2 [expr {$row_q1 + 5.4}]
set taps [list [expr {$row_t - 3.55}] [expr {$row_t2 + 3.55}] [expr {$row_p + 3.05}] [expr {$row_q2 + 2.95}]]

# Draw the split tails in two rows, ABBA under BAAB, so both tails share one centroid
set tail_track(tail_a) 1.2
set tail_track(vss) 0
set tail_track(tail_b) -1.2
foreach row [list $row_t $row_t2] order {{a b b a} {b a a b}} {
    foreach x [positions 4 8.6] side $order {
        core_device $x $row $tail_w $tail_l $tail_nf $tail_track(tail_$side) $tail_track(vss) top
    }
    set tail_gate [expr {$row + $tail_w / 2.0 + 0.22}]
    to_trunk tail_a [expr {$row + $tail_track(tail_a)}]
    to_trunk tail_b [expr {$row + $tail_track(tail_b)}]
    track $bus(vss) $core [expr {$row + $tail_track(vss)}]
    track $bus(ntail) $core $tail_gate
    via via3 $bus(vss) [expr {$row + $tail_track(vss)}] h
    via via3 $bus(ntail) $tail_gate h
}

# Draw the input pair, ABBA, lf_p on the top gate bars and lf_n on the bottom ones
set pair_track(x_p) 1.35
set pair_track(tail_a) 0.45
set pair_track(tail_b) -0.45
set pair_track(x_n) -1.35
foreach x [positions 4 5.0] side {p n n p} tail {a b b a} gate {top bottom bottom top} {
    core_device $x $row_p $pair_w $pair_l $pair_nf $pair_track(x_$side) $pair_track(tail_$tail) $gate
}
set gate_offset [expr {$pair_w / 2.0 + 0.22}]
foreach net {x_p tail_a tail_b x_n} { to_trunk $net [expr {$row_p + $pair_track($net)}] }
track $edge_left $core [expr {$row_p + $gate_offset}]
track -$core $edge_right [expr {$row_p - $gate_offset}]
pin lf_p metal3 $edge_left [expr {$row_p + $gate_offset}]
pin lf_n metal3 $edge_right [expr {$row_p - $gate_offset}]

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
    foreach net {x_p rf_p x_n rf_n} { to_trunk $net [expr {$row + $quad_track($net)}] }
    to_trunk lo_p [expr {$row + $quad_w / 2.0 + 0.22}]
    to_trunk lo_n [expr {$row - $quad_w / 2.0 - 0.22}]
}
foreach net {x_p lo_p lo_n x_n rf_p rf_n} {
    set y0 [expr {$net eq "x_p" || $net eq "x_n" ? $row_p - 1.5 : $row_q1 - 2.5}]
    rect metal4 [expr {$trunk($net) - 0.15}] $y0 [expr {$trunk($net) + 0.15}] [expr {$row_q2 + 2.5}]
    if {$net eq "x_p" || $net eq "x_n"} {
        net_label $net metal4 $trunk($net) [expr {$row_q2 + 2.4}]
    } else {
        pin $net metal4 $trunk($net) [expr {$row_q2 + 2.4}]
    }
}

# Draw the degeneration resistor between the tail trunks
device rppd 0 $row_r w $deg_w l $deg_l bar 0
set head [expr {$deg_l / 2.0 + 0.28}]
foreach {y net} [list [expr {$row_r + $head}] tail_a [expr {$row_r - $head}] tail_b] {
    for {set x [expr {-$deg_w / 2.0 + 0.3}]} {$x < $deg_w / 2.0 - 0.2} {set x [expr {$x + 0.6}]} { via via2 $x $y h }
    track [expr {-$deg_w / 2.0 + 0.3}] [expr {$deg_w / 2.0 - 0.3}] $y
    track 0 $trunk($net) $y
    via via3 $trunk($net) $y h
}
foreach net {tail_a tail_b} {
    rect metal4 [expr {$trunk($net) - 0.15}] [expr {$row_r - $head - 0.15}] \
        [expr {$trunk($net) + 0.15}] [expr {$row_p + 0.6}]
    pin $net metal4 $trunk($net) [expr {$row_r - $head}]
}

# Tie the core substrate between the rows
foreach y $taps {
    ptap $bus(vss) [expr {$y - 0.15}] $edge_right [expr {$y + 0.15}]
    stack $bus(vss) $y 1 4 h
}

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
    set top [expr {$net eq "vss" ? [lindex $taps end] : ($net eq "ntail" ? $tail_gate : $bias_top)}]
    rect metal4 [expr {$bus($net) - 0.15}] [expr {$ntap_y - 0.15}] [expr {$bus($net) + 0.15}] [expr {$top + 0.15}]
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
