# anknotchpulse

anknotchpulse is a duty-cycled impulse-radio UWB BPSK transmitter macro on IHP SG13G2 at 1.2 V. A Gaussian monocycle of about 1.2 ns is multiplied by a 5.0 to 5.6 GHz LC VCO in a Gilbert mixer, so its spectrum has a null at f_LO that spares a co-located WLAN channel. At every power-up a sign detector, a 5-bit trim DAC and a SAR cancel the mixer's LO feed-through, which would otherwise fill the null.

```
 clk, data ─► monocycle generator ─lf_p/lf_n─► Gilbert mixer ─rf_p/rf_n─► autotransformer ─► antenna
 pw[1:0]   ─►  (delay cells, shaper, OTA)        ▲    (two tails)   │        (bench)          (bench)
                                                 │   tail_a/tail_b ◄── trim DAC ◄── code, half ──┐
 vtune ─► LC VCO ─ind_p/ind_n (LO)───────────────┤                                               │
          (tank inductor on the bench)           └────────► sign detector ── cmp ──► anp_cal (SAR)
                                      rf_p/rf_n ──────────► (sampler, StrongARM) ◄── hold_en, cmp_clk
 rst_n, tx_en ─────────────────────────────────────────────────────────────────────► anp_cal
 anp_bias: one rppd-referenced current feeds the VCO, mixer tails, DAC unit, pulls and OTA
```

## Results

The datasheet is doc/datasheet.rst. The latest clean-clone `.ci/run` (56 min, 398 CPU-minutes on 8 cores of a 2.0 GHz host) gave null depths of 28.2, 23.9 and 25.8 dB, residuals of -45.4, -45.4 and -44.5 dB and idle peaks of -40.6, -42.5 and -38.6 dB at tt, slow and fast, model agreement 0.76 dB, and every row met except the two generator rows on the pending list. The table below is from the run before the mixer's floorplan change.

Every figure below comes from the `signoff run` that `.ci/run` made on a clean clone of this tree, on 8 cores of a 2.0 GHz host. It simulates each bench at the three corners of the specification (tt at 1.2 V and 27 C, slow at ss, 1.08 V and -20 C, fast at ff, 1.32 V and 85 C). The mixer and the trim DAC are drawn, and every bench simulates their extracted netlists (capacitance only). The other blocks are schematics. The tx bench is the whole transmitter: every analog block as transistors and the SAR in d_cosim, calibrating itself and then sending an 8-bit burst after a wake from off, with its LO placed on channel 60 (5.300 GHz) by a vtune search at each corner.

<!-- results begin: written by doc/write_results.py -->

| Figure | Limit | tt | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| Bits sent with the right polarity | 8 of 8 | 8 | 8 | 8 | tx | extracted mixer and DAC |
| Null depth, worst of the 8 pulses | at least 15 dB (20 dB stretch) | 29.1 dB | 23.9 dB | 25.8 dB | tx | extracted mixer and DAC |
| Residual LO after calibration (f_LO tone) | at most -30 dB | -46.4 dB | -44.6 dB | -45.2 dB | tx | extracted mixer and DAC |
| Residual LO after calibration, 10 mismatch samples | at most -30 dB | -41.3 dB worst | | | tx | extracted mixer and DAC |
| Null depth, 10 mismatch samples | reported | 20.4 dB worst | | | tx | extracted mixer and DAC |
| Residual LO before calibration (mid-code) | reported | -40.7 dB | -44.3 dB | -40.0 dB | tx | extracted mixer and DAC |
| Peak of the idle waveform after calibration | reported | -32.4 dB | -33.8 dB | -30.9 dB | tx | extracted mixer and DAC |
| 2f_LO tone after calibration | reported | -34.5 dB | -35.9 dB | -32.4 dB | tx | extracted mixer and DAC |
| Calibrated code | | 15 | 16 | 15 | tx | extracted mixer and DAC |
| vtune for 5.300 GHz, f_LO in the burst | | 0.695 V, 5.298 GHz | 0.494 V, 5.298 GHz | 0.928 V, 5.298 GHz | tx | extracted mixer and DAC |
| Swing at the 100 ohm load | at least 250 mVpp | 340 mVpp | 380 mVpp | 290 mVpp | tx | extracted mixer and DAC |
| Average power in a 500 Mpulse/s burst | at most 20 mW | 7.94 mW | | | tx | extracted mixer and DAC |
| Wake to within 1 dB | at most 5 ns | 0.97 ns | 1.91 ns | 1.25 ns | wake | schematic |
| Tuning range, vtune 0.1 to 1.1 V | 5.0 to 5.6 GHz (tt), 5.2 to 5.4 GHz | 4.73 to 5.77 GHz | 4.83 to 5.91 GHz | 4.63 to 5.56 GHz | tuning | schematic |
| Comparator offset sigma, 30 samples | at most 1 mV | 0.757 mV | | | offset | schematic |
| OTA phase margin | at least 60 degrees | 103 | 135 | 101 | ota_loop | extracted mixer as the load |
| Bias loop phase margin (own row) | at least 60 degrees | 78 | 71 | 78 | bias_loop | schematic |
| Bias reference settling after a supply ramp | at most 1 us | 0.049 us | 0.034 us | 0.062 us | bias_start | schematic |
| Generator null, lf times an ideal LO, worst pulse (own row) | at least 22 dB | 31.8 dB | 28.5 dB | 27.6 dB | pulsegen | extracted mixer as the load |
| Generator LF peak (own row, pending) | 425 to 575 MHz at tt | 724.5 MHz | | | pulsegen | extracted mixer as the load |
| Generator sidelobe above four times the peak (own row, pending) | at least 25 dB | 14.1 dB | 14.9 dB | 13.4 dB | pulsegen | extracted mixer as the load |
| SAR code against the best code of a 32-code sweep | within 1 LSB (stretch) | 0 LSB | 0 LSB | 0 LSB | cal_sweep | extracted mixer and DAC |
| Trim DAC step, DAC alone (own row) | 36 to 60 uA | 48.0 uA | 45.2 uA | 50.0 uA | trimdac (signoff/anp_trimdac.toml) | extracted |
| Mixer swing, one lobe times the LO (own row) | at least 250 mVpp | 399.8 mVpp | 390.6 mVpp | 389.7 mVpp | mixer (signoff/anp_mixer.toml) | extracted |
| Model against transistors, worst null of 4 pulses at the model's code | within 3 dB at tt | 0.42 dB (28.75 against 28.33 dB) | 2.45 dB | 0.84 dB | model | model, and transistors with the extracted mixer and DAC |
| Residual LO line in the model's 1024-pulse PSD, 2 MHz resolution | reported (stretch) | -16.2 dB | -36.0 dB | -15.5 dB | model | model |
| Model calibrations within -30 dB, 1000 draws of feed-through and offset | reported | 100 %, worst -35.9 dB | 100 %, worst -34.7 dB | 100 %, worst -35.2 dB | model | model |

<!-- results end -->

The residual LO is the peak amplitude of the feed-through tone at f_LO, relative to the pulse's peak. The idle waveform also carries a 2f_LO tone that no trim code reaches and that does not fill the null, so its peak is reported beside it (see the design notes). Both drawn cells pass the kit's KLayout DRC with no error and match their schematics in LVS (SIGNOFF PASS for signoff/anp_mixer.toml and signoff/anp_trimdac.toml). The rows that are not met yet, and the parts not built yet, are listed in [signoff/pending](signoff/pending), which CI prints.

![Burst and single-period spectrum at tt](doc/tx_burst_tt.png)

The plot shows the 8-bit burst at the antenna and the spectrum of its worst pulse, from the tx run at tt of the same `signoff run`, drawn by `benches/post/tx_post.py --plot`.

| Mixer | Trim DAC |
|---|---|
| ![Mixer layout](doc/anp_mixer_layout.png) | ![Trim DAC layout](doc/anp_trimdac_layout.png) |

The layouts are drawn by layout/anp_mixer.tcl (4,836 um2) and layout/anp_trimdac.tcl (5,848 um2), and the pictures by `make pictures`.

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the specification's locked limits in `signoff/anknotchpulse.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off.

## Using the design

You need ngspice 45 with d_cosim, xschem, Magic, the klayout Python module, Verilator, Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME` with Yosys, OpenROAD and KLayout, the `signoff` command and the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`). The commands below set up the Python packages and build everything from source first.

| Command | What it does |
|---|---|
| `make tx` | Runs the whole transmitter at typical, prints its figures and writes `build/tx_burst.png` (about 17 CPU-minutes on a 2.0 GHz host) |
| `make test` | Runs the calibration logic bench in Icarus and the tests of the project's measurements |
| `make logic` | Runs the self-checking logic bench around the detector model and prints its figures |
| `make flow` | Runs anp_cal through the stock OpenROAD flow, then its DRC and its timing at slow and fast (about 2 CPU-minutes) |
| `make datasheet-runs`, `make datasheet-plots` | Run the VCO's tuning curve at the three corners, then draw the datasheet's curves from those runs and from a `signoff run` of the transmitter (`SIGNOFF_RUN`, default `build/signoff/anknotchpulse/spec`, and `CAL_SAMPLE=label=run folder` for a mismatch sample) |
| `make model-plots` | Runs the model bench at typical (about 5.5 CPU-minutes on a 2.45 GHz host) and draws the long train's spectrum around f_LO into `doc/model_lo_tone_tt.png` |

`make review` runs the design review's sampler-loading and sensing-angle runs at typical, `make review-corners` the mixer headroom check at the three corners and a 10-sample mismatch tx run at fast, and `make crossings` each block's shortest bench at the crossings of the specification's ranges. `make mismatch-sweep` calibrates and then sweeps all 32 trim codes in each of the 10 mismatch samples at typical, and writes `build/mismatch_sweep/table.md` (about 25 CPU-minutes a sample on a 2.0 GHz host, three samples at a time). It is not part of CI, and its results are recorded in the design notes. `bash .ci/run` does what CI does: build, test, `signoff run` on every configuration, and print the pending list.

### Ports of anp_tx

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V RF and analog supply and ground (1.08 to 1.32 V) |
| vddd | supply | 1.2 V supply of the comparator, the DAC drivers and the logic |
| clk | input | 500 MHz reference clock for a 500 Mpulse/s burst |
| data | input | Bit to send, latched on the rising clock edge. 1 gives a positive first lobe |
| rst_n | input | Power-up reset, active low. It must stay low for at least 1 us after the supplies are valid and clk is running, so that the bias reference has settled before calibration. Its release starts calibration |
| tx_en | input | Burst enable, sampled on rising clock edges like data. The first bit is the one latched on the fourth rising edge after tx_en is seen high, and the last bit is the one latched on the last rising edge with tx_en high |
| pw[1:0] | input, static | Pulse width. Code 10 is the design point |
| vtune | input, analog | VCO tuning voltage, 0.1 to 1.1 V |
| ind_p, ind_n | analog | Tank inductor terminals, also the LO |
| rf_p, rf_n | output, analog | Mixer output to the autotransformer primary, centre tap at vdd |
| ready, code[4:0] | output | Calibration done, and the calibrated trim code |

### Operation

Releasing rst_n starts calibration. The release is synchronised to clk and takes effect on the second rising clock edge after rst_n goes high, while asserting rst_n resets the logic at once. The logic turns on the VCO and the mixer, holds the generator idle and sets the code to 10000. After one settling period and one pre-calibration period, in which the hold capacitors are shorted together, five SAR steps of 8 ns each decide the code from the most significant bit down. During each step a half-unit of trim current is moved from tail_a to tail_b so that the code is rounded, the sampler demodulates the residual LO onto its hold capacitors, and the StrongARM fires in the step's last clock cycle and must decide within it. In steps 2 to 5 the hold capacitors are first disconnected and shorted together for one clock cycle, which clears the previous step and the comparator's kickback. The final code is then applied with the hold capacitors disconnected and shorted for one check period, and ready rises 64 ns after the synchronised release, 66 to 68 ns after rst_n goes high.

After ready, the VCO and the mixer follow tx_en. The generator stays idle for three clock cycles after they are enabled, so the first pulse meets a settled LO. Each bit is latched on a rising clock edge and its monocycle is launched from the next falling edge. After tx_en is seen low, the VCO and the mixer stay on for two more clock cycles so that the last pulse is sent whole.

## Repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells (xschem schematics, netlisted by `make netlists`) |
| layout | Magic scripts of the drawn mixer and trim DAC (`make layout`), their merged extraction (`make extracted`) and pictures |
| spice | Hand-written levels above them: anp_pulsegen, anp_signdet, anp_tx |
| rtl | The calibration logic anp_cal in SystemVerilog and its d_cosim wrapper |
| model | The real-number SystemVerilog model of the transmitter, of the feed-through and sign detector, and the model's testbench |
| flow | The OpenROAD flow settings and constraints of anp_cal |
| benches | ngspice decks, Tcl command benches, bench models and the Python measurements; benches/review holds the crossings and review runs outside CI |
| signoff | The sign-off configurations (the transmitter and the two drawn cells), the locked limits and the pending list |
| tests | The measurement tests, their test inputs (tests/cases) and the planted faults |
| doc | Design notes, the design review and the plots |
