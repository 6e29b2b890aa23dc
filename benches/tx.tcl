#!/usr/bin/env tclsh
# Whole transmitter on channel 60

set root [pwd]
source $root/benches/common.tcl
set dir [bench_setup tx]

# Channel 60, the search's tolerance and its start at each corner
set target_hz 5.300e9
set tolerance_hz 1.5e6
set tries 5
array set start_v {tt 0.69 slow 0.49 fast 0.92}
array set start_slope {tt 1.8e9 slow 1.8e9 fast 1.8e9}
set corner $env(SIGNOFF_CORNER)
if {![info exists start_v($corner)]} {
    set corner tt
}

# Search on the corner's nominal models
# A mismatch sample uses the typical corner's vtune, because a separate deck would draw other
# mismatch than the transmitter run, so its search runs on the nominal models of its corner.
set header [read_text $env(SIGNOFF_HEADER)]
set nominal [regsub -all -line {^(\.lib\s+\S+\s+\S+)_mismatch\s*$} $header {\1}]
set sample [expr {$nominal ne $header}]
write_file $dir/search_header.spice $nominal
set core [string map [list $env(SIGNOFF_HEADER) $dir/search_header.spice] [core_lines $root $dir]]

# Search deck: radio on from 0.5 ns and the generator sending alternate bits, as in a burst
# Every step starts from the operating point at vtune_start. The LO is measured 8 to 10 ns
# after the enable, when it is within about 1 MHz of its settled frequency. The step is held to
# 2 ps as in the transmitter run, because the LO's simulated frequency falls by about 20 MHz at
# the 4 ps steps that an oscillator alone would take.
write_file $dir/search.sp "tx vtune search for channel 60
$core
vtune tune_src 0 pwl(0 {vtune_start} 0.1n {vtune_start} 0.15n {vtune_v})
.param vtune_start=$start_v($corner) vtune_v=$start_v($corner)
vdata data_src 0 pulse(0 {vddd} 1.3n 50p 50p 1.95n 4n)
rdata data_src data 50
ven en_src 0 pwl(0 0 0.5n 0 0.55n {vddd})
ren en_src vco_en 50
vmix mix_en 0 {vddd}
vgen gen_en 0 pwl(0 0 0.3n 0 0.35n {vddd})
vhold hold_en 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vc4 code4 0 {vddd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
xcore vdd 0 vddd clk data gen_en pw1 pw0 vtune ind_p ind_n rf_p rf_n
+ vco_en mix_en hold_en cmp_clk half code4 code3 code2 code1 code0 cmp clk_buf anp_txcore
.save v(ind_p) v(ind_n)
.control
let target = $target_hz
let tolerance = $tolerance_hz
let v_now = $start_v($corner)
let v_last = 0
let f_last = 0
let slope = $start_slope($corner)
let n = 0
let done = 0
let f_now = 0
while n lt $tries
  alterparam vtune_v = \$&v_now
  reset
  tran 2p 11.2n 0 2p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(ind_p)=v(ind_n) rise=1 td=8.5n
  meas tran t_last when v(ind_p)=v(ind_n) rise=11 td=8.5n
  if t_first lt 0 | t_last lt 0
    echo \"search: no oscillation at vtune \$&v_now V\"
    break
  end
  let f_now = 10/(t_last - t_first)
  echo \"search: vtune \$&v_now V gives \$&f_now Hz\"
  if abs(f_now - target) lt tolerance
    let done = 1
    break
  end
  if n gt 0
    let slope = (f_now - f_last)/(v_now - v_last)
  end
  let v_last = v_now
  let f_last = f_now
  let v_now = v_now + (target - f_now)/slope
  if v_now lt 0.1 | v_now gt 1.1
    echo \"search: vtune \$&v_now V is outside 0.1 to 1.1 V\"
    break
  end
  let n = n + 1
end
echo \"search_done = \$&done\"
echo \"search_vtune = \$&v_now\"
echo \"search_f = \$&f_now\"
.endc
.end"

cd $dir
set log [run_ngspice $dir search.sp]
if {![regexp -line {^search_done = ([0-9.eE+-]+)} $log -> done] ||
    ![regexp -line {^search_vtune = ([0-9.eE+-]+)} $log -> vtune] ||
    ![regexp -line {^search_f = ([0-9.eE+-]+)} $log -> search_f]} {
    puts stderr "tx: the vtune search printed no result"
    exit 1
}
if {$done < 0.5} {
    puts stderr "tx: the vtune search did not reach [expr {$target_hz / 1e9}] GHz within [expr {$tolerance_hz / 1e6}] MHz"
    exit 1
}
puts "tx: vtune [format %.4f $vtune] V gives [format %.4f [expr {$search_f / 1e9}]] GHz\
    [expr {$sample ? {on the nominal models} : {}}]"

# Transmitter deck from benches/tx.sp at the found vtune
set deck [read_text $root/benches/tx.sp]
set deck [string map [list {$ROOT/spice/anp_tx.spice} $dir/anp_tx.spice {$ROOT} $root] $deck]
if {![regsub -line {^\.param vtune_start=.*$} $deck ".param vtune_start=$start_v($corner) vtune_v=$vtune" deck]} {
    puts stderr "tx: benches/tx.sp has no vtune_start parameter"
    exit 1
}
set title_end [string first "\n" $deck]
set deck "[string range $deck 0 $title_end].include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[string range $deck [expr {$title_end + 1}] end]"
write_file $dir/tx.sp $deck
set log [run_ngspice $dir tx.sp]
if {![regexp -line {^cal_code = ([0-9.eE+-]+)} $log -> cal_code]} {
    puts stderr "tx: the transmitter run printed no calibrated code"
    exit 1
}

# Measure the burst
if {[catch {exec python3 $root/benches/post/tx_post.py --wave $dir/tx_wave.txt \
        --vdd $env(SIGNOFF_VDD) 2>@1} result]} {
    puts stderr "tx: measurement failed: $result"
    exit 1
}
puts $result
puts "cal_code = $cal_code"
puts "vtune_v = [format %.4f $vtune]"
puts "f_search_ghz = [format %.5f [expr {$search_f / 1e9}]]"
