#!/usr/bin/env tclsh
# Loop gain of the shared bias reference

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup bias_loop]

# Take anp_bias from the netlist under test
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
if {![regexp {(?w)^\.subckt anp_bias .*?^\.ends} $netlist cell]} {
    puts stderr "bias_loop: no anp_bias in $env(SIGNOFF_NETLIST)"
    exit 1
}

# Break the loop at the gate of M2
# The sense node carries the 6 pF compensation, so its impedance is far below that of the M2
# gate and a series voltage injection there gives the loop gain directly.
set broken [regsub -line -nocase {^(XM2\s+pgate\s+)sense(\s+vss\s+vss\s+)} $cell {\1sense_break\2}]
if {$broken eq $cell} {
    puts stderr "bias_loop: M2 of anp_bias is not wired as pgate sense vss vss"
    exit 1
}
set broken [string map {".subckt anp_bias " ".subckt anp_bias_loop "} $broken]
set broken [regsub -line {^\.ends.*$} $broken "vinject sense_break sense dc 0 ac 1\n.ends"]

write_file $dir/loop.sp "bias_loop loop gain of anp_bias
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$broken
vvdd vdd 0 {vdd}
xbias vdd 0 ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2 ib_vco ib_mix ib_dac anp_bias_loop
xload1 ib_dly1 ib_dly1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload2 ib_dly2 ib_dly2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload3 ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload4 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload5 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload6 ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload7 ib_mix ib_mix 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload8 ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=2
.control
op
let supply_ua = -1e6*i(vvdd)
echo \"supply_ua = \$&supply_ua\"
ac dec 40 10 10g
let loop = -v(xbias.sense)/v(xbias.sense_break)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let dc_gain_db = db(loop_mag\[0\])
echo \"dc_gain_db = \$&dc_gain_db\"
let f_unity = -1
meas ac f_unity when loop_mag=1 fall=1
if f_unity lt 0
  echo \"error: the loop gain never falls through 1\"
  quit 1
end
meas ac phase_unity find loop_phase at=\$&f_unity
let phase_margin_deg = 180 + phase_unity
let unity_mhz = f_unity/1e6
echo \"unity_mhz = \$&unity_mhz\"
echo \"phase_margin_deg = \$&phase_margin_deg\"
.endc
.end"

cd $dir
set log [run_ngspice $dir loop.sp]
foreach name {dc_gain_db unity_mhz phase_margin_deg} {
    if {![regexp -line "^$name = (\[-0-9.eE+\]+)" $log -> value]} {
        puts stderr "bias_loop: the run printed no $name"
        exit 1
    }
    puts "$name = $value"
}
