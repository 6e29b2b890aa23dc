* trim DAC steering and compliance, the DAC alone

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* bias input at the shared reference's typical 20 uA, from a bench source
iref vdd ib_dac 20u

* mixer tails held by the bench
.param vtail=0.3
vtail_a tail_a 0 {vtail}
vtail_b tail_b 0 {vtail}

* half-unit pulse at code 0, then the code sweep from 100 ns, 10 ns a code
vhalf half_src 0 pwl(0 0 10n 0 10.05n {vddd} 90n {vddd} 90.05n 0)
rhalf half_src half 50
vtrim0 trim0_src 0 pulse(0 {vddd} 110n 50p 50p 9.95n 20n)
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 pulse(0 {vddd} 120n 50p 50p 19.95n 40n)
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 pulse(0 {vddd} 140n 50p 50p 39.95n 80n)
rtrim2 trim2_src trim2 50
vtrim3 trim3_src 0 pulse(0 {vddd} 180n 50p 50p 79.95n 160n)
rtrim3 trim3_src trim3 50
vtrim4 trim4_src 0 pulse(0 {vddd} 260n 50p 50p 159.95n 320n)
rtrim4 trim4_src trim4 50

xdut vdd vss vddd trim4 trim3 trim2 trim1 trim0 half tail_a tail_b ib_dac anp_trimdac

.save i(vtail_a) i(vtail_b)

.control
set num_threads=1
let n_codes = 32
let code_ns = 10
let lsb_ua = 0
let dnl_lsb = 0
let full_scale_ua = 0
let half_ua = 0
let lsb_high = 0
let lsb_low = 0
let diff_ua = vector(32)

* sweep the codes at 0.3, 0.45 and 0.15 V of tail
foreach tail_v 0.3 0.45 0.15
  alterparam vtail = $tail_v
  reset
  tran 10p 420n
  let i_a = -1e6*i(vtail_a)
  let i_b = -1e6*i(vtail_b)

  * average each code over the end of its window
  let k = 0
  while k < n_codes
    let t0 = (100 + k*code_ns + 6)*1e-9
    let t1 = (100 + k*code_ns + 9.5)*1e-9
    let ia_k = -1e9
    let ib_k = -1e9
    meas tran ia_k avg i_a from=$&t0 to=$&t1
    meas tran ib_k avg i_b from=$&t0 to=$&t1
    if ia_k lt -1e8 | ib_k lt -1e8
      echo "error: measure failed at code $&k"
      quit 1
    end
    let diff_ua[k] = ia_k - ib_k
    let k = k + 1
  end
  let span = diff_ua[31] - diff_ua[0]
  let lsb = span/31
  let first = diff_ua[0]
  let last = diff_ua[31]
  echo "tail $tail_v V: code 0 $&first uA, code 31 $&last uA, step $&lsb uA"

  if $tail_v = 0.45
    let lsb_high = lsb
  end
  if $tail_v = 0.15
    let lsb_low = lsb
  end
  if $tail_v = 0.3
    let lsb_ua = lsb
    let full_scale_ua = span
    let k = 0
    while k < n_codes - 1
      let error = abs(diff_ua[k+1] - diff_ua[k] - lsb)/lsb
      if error gt dnl_lsb
        let dnl_lsb = error
      end
      let k = k + 1
    end

    * half-unit onto tail_b at code 0
    * The shared gate line takes about 30 ns to recover from the half-unit switching, so the
    * half-unit stays on for 80 ns before it is read.
    let ib_off = -1e9
    let ib_on = -1e9
    meas tran ib_off avg i_b from=4n to=9.5n
    meas tran ib_on avg i_b from=80n to=89.5n
    if ib_off lt -1e8 | ib_on lt -1e8
      echo "error: half-unit measure failed"
      quit 1
    end
    let half_ua = ib_on - ib_off
  end
end

* refuse a sweep that steered nothing
if lsb_ua lt 1 | lsb_high lt 1 | lsb_low lt 1
  echo "error: the code sweep steered no current"
  quit 1
end
let compliance_pct = 100*(lsb_high - lsb_low)/lsb_high

* report, the step being that of i(tail_a) - i(tail_b), so two units a code
echo "lsb_ua = $&lsb_ua"
echo "dnl_lsb = $&dnl_lsb"
echo "full_scale_ua = $&full_scale_ua"
echo "half_ua = $&half_ua"
echo "compliance_pct = $&compliance_pct"
.endc

.end
