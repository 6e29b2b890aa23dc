# anp_trimdac layout
source [file dirname [info script]]/common.tcl

# Device sizes of xschem/anp_trimdac.sch (w is one finger)
set unit_w 8;     set unit_l 3
set ref_w 4.33;   set ref_l 6;     set ref_nf 6
set switch_w 4;   set switch_l 0.13
set switch_nf {h 1 0 1 1 2 2 4 3 8 4 16}
set half_switch_w 2
set inv_pw 1;     set inv_nw 0.5;  set inv_l 0.13

# Floorplan
set columns 10
set pitch_x 4.4
set centre_gap 0.8
set pitch_y 9.4
set bits {h 0 1 2 3 4}
set out "build/layout"
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }

load anp_trimdac -silent

# Place the unit array with its ring of dummies
# Every quarter of the inner 8 x 8 holds the same pattern, mirrored about both axes, so each bit
# has its centroid at the array centre. Bit 0 takes one diagonal pair of the shared corner, the
# half unit and an inner dummy the other.
proc unit_role {row col} {
    if {$row == 0 || $row == 9 || $col == 0 || $col == 9} { return dummy }
    set r [expr {$row - 1}]; set c [expr {$col - 1}]
    set upper [expr {$r >= 4}]; set right [expr {$c >= 4}]
    if {$upper} { set r [expr {7 - $r}] }
    if {$right} { set c [expr {7 - $c}] }
    if {($r + $c) % 2 == 0} { return 4 }
    switch -- "$r$c" {
        01 - 10 - 23 - 32 { return 3 }
        03 - 30 { return 2 }
        12 { return 1 }
    }
    if {$upper == $right} { return 0 }
    if {$right} { return h }
    return dummy
}

proc column_x {col} {
    global pitch_x centre_gap
    expr {$col * $pitch_x + ($col >= 5 ? $centre_gap : 0)}
}

set array_y0 0
proc row_y {row} { global array_y0 pitch_y; expr {$array_y0 + $row * $pitch_y} }

# Track offsets from a row's centre: vss, then the drains, then the gate line over the top gate bar
set track(vss) -3.3
set track(h) -2.4
set track(0) -1.5
set track(1) -0.6
set track(2) 0.3
set track(3) 1.2
set track(4) 2.1
set gate_track [expr {$unit_w / 2.0 + 0.22}]

set array_left [expr {[column_x 0] - $pitch_x / 2.0 - 0.3}]
set array_right [expr {[column_x 9] + $pitch_x / 2.0 + 0.3}]
set tap_x [list $array_left [expr {([column_x 4] + [column_x 5]) / 2.0}] $array_right]
set ib_trunk [expr {$array_left - 1.2}]
set vss_trunk [expr {$array_left - 2.2}]

# Switch columns under the array, spaced by their widths
set x [expr {$array_left + 3.0}]
set previous 0
foreach bit $bits {
    set half_width [expr {max(1.8, [dict get $switch_nf $bit] * ($switch_l + 0.38) / 2.0 + 0.3)}]
    set x [expr {$x + $previous + $half_width + 1.2}]
    set switch_x($bit) $x
    set trunk_x($bit) [expr {$x + 1.5}]
    set previous $half_width
}

for {set row 0} {$row < $columns} {incr row} {
    set y [row_y $row]
    for {set col 0} {$col < $columns} {incr col} {
        set x [column_x $col]
        set role [unit_role $row $col]
        device sg13_lv_nmos $x $y w $unit_w l $unit_l nf 1 guard 0
        set drain [strip_x $x $unit_l 1 0]
        set source [strip_x $x $unit_l 1 1]
        via via2 $source [expr {$y + $track(vss)}] v
        if {$role eq "dummy"} {
            # Tie the dummy's gate to its source in metal1
            rect metal1 [expr {$x + $unit_l / 2.0 - 0.3}] [expr {$y + $unit_w / 2.0 - 0.2}] \
                [expr {$source + 0.15}] [expr {$y + $unit_w / 2.0 + 0.32}]
            via via2 $drain [expr {$y + $track(vss)}] v
        } else {
            via via2 $drain [expr {$y + $track($role)}] v
            via via2 $x [expr {$y + $gate_track}] h
        }
    }

    # Draw the row's tracks and join them to the trunks
    rect metal3 $vss_trunk [expr {$y + $track(vss) - 0.15}] $array_right [expr {$y + $track(vss) + 0.15}]
    stack $vss_trunk [expr {$y + $track(vss)}] 3 4
    foreach tap $tap_x { stack $tap [expr {$y + $track(vss)}] 1 3 }
    if {$row == 0 || $row == 9} { continue }
    foreach bit $bits {
        set ty [expr {$y + $track($bit)}]
        rect metal3 $array_left [expr {$ty - 0.15}] $array_right [expr {$ty + 0.15}]
        via via3 $trunk_x($bit) $ty h
    }
    set gy [expr {$y + $gate_track}]
    rect metal3 $ib_trunk [expr {$gy - 0.15}] $array_right [expr {$gy + 0.15}]
    via via3 $ib_trunk $gy h
}

# Tie the substrate in three columns through the array
set array_top [expr {[row_y 9] + $unit_w / 2.0 + 0.6}]
set array_bottom [expr {[row_y 0] - $unit_w / 2.0 - 0.6}]
foreach tap $tap_x { ptap [expr {$tap - 0.15}] $array_bottom [expr {$tap + 0.15}] $array_top }

# Place the reference diode above the array
set ref_x [expr {([column_x 4] + [column_x 5]) / 2.0}]
set ref_y [expr {$array_top + $ref_w / 2.0 + 1.2}]
device sg13_lv_nmos $ref_x $ref_y w $ref_w l $ref_l nf $ref_nf botc 0 guard 0
set ref_right [strip_x $ref_x $ref_l $ref_nf $ref_nf]
set ref_gate [expr {$ref_y + $ref_w / 2.0 + 0.22}]
rect metal3 $ib_trunk [expr {$ref_y + 0.85}] [expr {$ref_right + 0.15}] [expr {$ref_gate + 0.15}]
rect metal3 $vss_trunk [expr {$ref_y - 1.15}] [expr {$ref_right + 0.15}] [expr {$ref_y - 0.85}]
for {set i 0} {$i <= $ref_nf} {incr i} {
    set sx [strip_x $ref_x $ref_l $ref_nf $i]
    if {$i % 2 == 0} { via via2 $sx [expr {$ref_y + 1.0}] v } else { via via2 $sx [expr {$ref_y - 1.0}] v }
    if {$i < $ref_nf} { via via2 [expr {$sx + ($ref_l + 0.38) / 2.0}] $ref_gate h }
}
via via3 $ib_trunk [expr {$ref_y + 1.0}] h
via via3 $vss_trunk [expr {$ref_y - 1.0}] h
set ref_tap [expr {$ref_gate + 1.0}]
ptap $vss_trunk $ref_tap [expr {$ref_right + 0.5}] [expr {$ref_tap + 0.3}]
stack $vss_trunk [expr {$ref_tap + 0.15}] 1 4 h

# Place the switch pairs, tail_a above tail_b, wired alike
set row_a [expr {$array_bottom - 0.9 - 0.3 - 0.6 - $switch_w / 2.0 - 0.4}]
set row_b [expr {$row_a - 6.0}]
set tap_a [expr {$array_bottom - 0.6}]
ptap $vss_trunk [expr {$tap_a - 0.15}] $array_right [expr {$tap_a + 0.15}]
stack $vss_trunk $tap_a 1 4 h
foreach {row tail} [list $row_a tail_a $row_b tail_b] {
    set switch_left [expr {$switch_x(h) - 2.0}]
    set switch_right [expr {[strip_x $switch_x(4) $switch_l [dict get $switch_nf 4] [dict get $switch_nf 4]] + 0.5}]
    rect metal3 $switch_left [expr {$row + 0.35}] $switch_right [expr {$row + 0.65}]
    pin $tail metal3 $switch_left [expr {$row + 0.5}]
    foreach bit $bits {
        set nf [dict get $switch_nf $bit]
        set w [expr {$bit eq "h" ? $half_switch_w : $switch_w}]
        set x $switch_x($bit)
        device sg13_lv_nmos $x $row w $w l $switch_l nf $nf conn_gates 1 topc 0 guard 0
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [strip_x $x $switch_l $nf $i]
            if {$i % 2 == 0} { via via2 $sx [expr {$row + 0.5}] v } else { via via2 $sx [expr {$row - 0.5}] v }
        }
        set first [strip_x $x $switch_l $nf 1]
        set last [expr {max([strip_x $x $switch_l $nf [expr {$nf - 1}]], $trunk_x($bit))}]
        rect metal3 [expr {$first - 0.15}] [expr {$row - 0.65}] [expr {$last + 0.15}] [expr {$row - 0.35}]
        via via3 $trunk_x($bit) [expr {$row - 0.5}] h
        set gate_bar($bit,$tail) [expr {$row - $w / 2.0 - 0.22}]
    }
}
foreach bit $bits {
    rect metal4 [expr {$trunk_x($bit) - 0.15}] [expr {$row_b - 0.65}] \
        [expr {$trunk_x($bit) + 0.15}] [expr {[row_y 8] + $track($bit) + 0.15}]
    net_label [expr {$bit eq "h" ? "drain_h" : "drain$bit"}] metal4 $trunk_x($bit) [expr {$row_b - 0.5}]
}

# Place the drivers: two inverters a column, nmos over pmos
set driver_n [expr {$row_b - $switch_w / 2.0 - 2.2}]
set driver_p [expr {$driver_n - 3.0}]
set jumper_y [expr {$driver_n - 1.0}]
set up_y [expr {$driver_n - 1.7}]
set tap_b [expr {$driver_n + 1.2}]
ptap $vss_trunk [expr {$tap_b - 0.15}] $array_right [expr {$tap_b + 0.15}]
stack $vss_trunk $tap_b 1 4 h
rect metal3 $vss_trunk [expr {$driver_n - 0.15}] $array_right [expr {$driver_n + 0.15}]
via via3 $vss_trunk $driver_n h
set supply_left [expr {$switch_x(h) - 3.0}]
rect metal3 $supply_left [expr {$driver_p - 0.15}] $array_right [expr {$driver_p + 0.15}]
pin vddd metal3 $supply_left $driver_p

proc inverter {x} {
    global driver_n driver_p inv_nw inv_pw inv_l
    device sg13_lv_nmos $x $driver_n w $inv_nw l $inv_l nf 1 viagate 0 topc 0 guard 0
    device sg13_lv_pmos $x $driver_p w $inv_pw l $inv_l nf 1 viagate 0 botc 0 guard 0
    set drain [expr {$x - 0.255}]
    set source [expr {$x + 0.255}]
    rect metal2 [expr {$drain - 0.1}] $driver_p [expr {$drain + 0.1}] $driver_n
    foreach y [list $driver_n $driver_p] {
        via via2 $source $y v
        rect metal2 [expr {$source - 0.11}] [expr {$y - 0.33}] [expr {$source + 0.11}] [expr {$y + 0.33}]
    }
    rect metal1 [expr {$x - 0.08}] [expr {$driver_p + $inv_pw / 2.0 + 0.14}] \
        [expr {$x + 0.08}] [expr {$driver_n - $inv_nw / 2.0 - 0.14}]
}

foreach bit $bits {
    set x $switch_x($bit)
    set left [expr {$x - 0.9}]
    set right [expr {$x + 0.9}]
    inverter $left
    inverter $right

    # Bits drive tail_a from the second inverter; the half unit drives it from the first
    if {$bit eq "h"} {
        set first $right; set second $left; set input half
        set to_a half_b; set to_b half_on
    } else {
        set first $left; set second $right; set input trim$bit
        set to_a bit$bit; set to_b bit${bit}_b
    }
    pin $input metal1 $first [expr {$driver_n - 1.4}]
    rect metal1 $second [expr {$jumper_y - 0.1}] [expr {$second + 0.6}] [expr {$jumper_y + 0.1}]
    stack [expr {$second + 0.6}] $jumper_y 1 3
    via via2 [expr {$first - 0.255}] $jumper_y v
    rect metal3 [expr {min($first - 0.255, $second + 0.6) - 0.15}] [expr {$jumper_y - 0.1}] \
        [expr {max($first - 0.255, $second + 0.6) + 0.15}] [expr {$jumper_y + 0.1}]

    # Run the left output up to the tail_b switch in metal2
    set lower [expr {$left - 0.255}]
    rect metal2 [expr {$lower - 0.1}] $driver_n [expr {$lower + 0.1}] [expr {$gate_bar($bit,tail_b) + 0.1}]
    rect metal2 [expr {$lower - 0.1}] [expr {$gate_bar($bit,tail_b) - 0.145}] [expr {$x + 0.255}] [expr {$gate_bar($bit,tail_b) + 0.145}]

    # Run the right output up to the tail_a switch in metal4
    set upper [expr {$right - 0.255}]
    stack $upper $up_y 2 4
    rect metal4 [expr {$upper - 0.15}] $up_y [expr {$upper + 0.15}] $gate_bar($bit,tail_a)
    net_label $to_a metal4 $upper $up_y
    net_label $to_b metal2 $lower $driver_n
    via via3 $upper $gate_bar($bit,tail_a) h
    rect metal3 [expr {$x - 0.15}] [expr {$gate_bar($bit,tail_a) - 0.1}] [expr {$upper + 0.15}] [expr {$gate_bar($bit,tail_a) + 0.1}]
    via via2 $x $gate_bar($bit,tail_a) h
    rect metal2 [expr {$x - 0.255}] [expr {$gate_bar($bit,tail_a) - 0.145}] [expr {$x + 0.255}] [expr {$gate_bar($bit,tail_a) + 0.145}]
}

# Give the pmos row its well and tie
set well_left [expr {$switch_x(h) - 3.0}]
set well_right [expr {$switch_x(4) + 3.0}]
set ntap_y [expr {$driver_p - 1.4}]
rect nwell $well_left [expr {$ntap_y - 0.6}] $well_right [expr {$driver_p + 1.3}]
rect nsubdiff [expr {$well_left + 0.5}] [expr {$ntap_y - 0.15}] [expr {$well_right - 0.5}] [expr {$ntap_y + 0.15}]
rect metal1 [expr {$well_left + 0.5}] [expr {$ntap_y - 0.15}] [expr {$well_right - 0.5}] [expr {$ntap_y + 0.15}]
rect nsc [expr {$well_left + 0.57}] [expr {$ntap_y - 0.08}] [expr {$well_right - 0.57}] [expr {$ntap_y + 0.08}]
set well_tie [expr {$well_left + 0.8}]
stack $well_tie $ntap_y 1 3 h
rect metal3 [expr {$well_tie - 0.15}] $ntap_y [expr {$well_tie + 0.15}] $driver_p

# Join the left trunks and label them
set bottom [expr {$driver_n - 0.15}]
rect metal4 [expr {$vss_trunk - 0.15}] $bottom [expr {$vss_trunk + 0.15}] [expr {$ref_tap + 0.3}]
rect metal4 [expr {$ib_trunk - 0.15}] [expr {[row_y 1] + $gate_track - 0.15}] [expr {$ib_trunk + 0.15}] [expr {$ref_y + 1.15}]
pin vss metal4 $vss_trunk $bottom
pin ib_dac metal4 $ib_trunk [expr {$ref_y + 1.0}]

# The schematic's vdd pin has no devices on it
rect metal3 [expr {$supply_left}] [expr {$ntap_y - 2.0}] [expr {$supply_left + 1.0}] [expr {$ntap_y - 1.6}]
pin vdd metal3 [expr {$supply_left + 0.5}] [expr {$ntap_y - 1.8}]

# Write the layout
select top cell
drc check
drc catchup
puts "anp_trimdac: [drc list count total] Magic DRC errors, $device_count devices"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes], first at [lindex $boxes 0]" }
file mkdir $out
gds write $out/anp_trimdac.gds
puts "anp_trimdac: wrote $out/anp_trimdac.gds"
quit -noprompt
