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

The datasheet is doc/datasheet.rst. The table below is written by `doc/write_results.py` from the `signoff run` that `.ci/run` made on a clean clone of commit fecc9d3 with an empty HOME, on 8 cores of an AMD EPYC (34.5 minutes of wall time for the whole `.ci/run`, 227 CPU-minutes for its four `signoff run` commands). It simulates each bench at the three corners of the specification (tt at 1.2 V and 27 C, slow at ss, 1.08 V and -20 C, fast at ff, 1.32 V and 85 C). The mixer and the trim DAC are drawn, and every bench that uses them simulates their extracted netlists (capacitance only). The other blocks are schematics, and the Netlist column names the kind of each row. The tx bench is the whole transmitter: every analog block as transistors and the SAR in d_cosim, calibrating itself and then sending an 8-bit burst after a wake from off, with its LO placed on channel 60 (5.300 GHz) by a vtune search at each corner. The three rows marked fail (generator_peak, generator_sidelobe and comparator_offset_corners) are on the pending list, so the verdict is SIGNOFF OPEN.

<!-- results begin: written by doc/write_results.py -->

From `signoff run signoff/anknotchpulse.toml` at commit fecc9d302119, verdict OPEN, on AMD EPYC, 8 cores (30.6 minutes of checks; 16 of the run's sources checked against the commit).

| Figure | Limit | tt | slow | fast | Status | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| Main function on transistors at typical: pulses of the right polarity, of 8 sent (bits) | at least 8 | 8 |  |  | pass | tx | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Main function on transistors at every corner: pulses of the right polarity, of 8 sent (bits) | at least 8 | 8 | 8 | 8 | pass | tx | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Null depth over f_LO +-10 MHz after calibration, transistors with the extracted mixer and trim DAC (dB) | at least 15 | 28.76 | 25.12 | 26.73 | pass | tx | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Null depth of 20 dB after extraction (stretch) (dB) | at least 20 (stretch) | 28.76 | 25.12 | 26.73 | stretch | tx | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Residual LO at the load after calibration, relative to the pulse peak, extracted mixer and trim DAC (dB) | at most -30 | -49.65 | -52.97 | -48.78 | pass | tx | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Residual LO after calibration in every sample of a fixed-seed mismatch run (dB) | at most -30 | -37.82 worst of 10 samples |  |  | pass | tx | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Residual LO before calibration, at mid-code (reported) (dB) | reported (stretch) | -41.61 | -44.42 | -40.54 | stretch | tx | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Time from enable until the VCO amplitude stays within 1 dB of its final value (ns) | at most 5 | 1.157 | 2.455 | 1.399 | pass | wake | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Lowest VCO frequency over the 0.1 to 1.1 V tuning voltage, at typical (GHz) | at most 5 | 4.73 |  |  | pass | tuning | schematic |
| Highest VCO frequency over the 0.1 to 1.1 V tuning voltage, at typical (GHz) | at least 5.6 | 5.772 |  |  | pass | tuning | schematic |
| Lowest VCO frequency over the tuning voltage, at every corner (GHz) | at most 5.2 | 4.73 | 4.827 | 4.632 | pass | tuning | schematic |
| Highest VCO frequency over the tuning voltage, at every corner (GHz) | at least 5.4 | 5.772 | 5.914 | 5.56 | pass | tuning | schematic |
| Peak-to-peak differential pulse voltage at the 100 ohm antenna load (mV) | at least 250 | 448.4 | 448.8 | 377.7 | pass | tx | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Average supply power during a 500 Mpulse/s burst (mW) | at most 20 | 8.488 |  |  | pass | tx | extracted anp_mixer and anp_trimdac, other blocks schematic |
| Difference between the model's and the transistors' null depth at the calibrated code (dB) | at most 3 | 0.09168 |  |  | pass | model | model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic) |
| Model: residual LO line in the long pseudo-random train PSD, relative to the PSD peak (reported) (dB) | reported (stretch) | -47.04 | -63.45 | -48.34 | stretch | model | model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic) |
| Calibrated code against the best code of an exhaustive sweep (stretch) (LSB) | at most 1 (stretch) | 0 | 0 | 0 | stretch | cal_sweep | extracted anp_mixer and anp_trimdac, other blocks schematic |
| StrongARM input offset sigma before any trim (mV) | at most 1 | 0.9249, sigma of 30 samples |  |  | pass | offset | schematic |
| Phase margin of each unity-gain OTA with its load (deg) | at least 60 | 103.3 | 134.6 | 100.6 | pass | ota_loop | extracted anp_mixer, other blocks schematic |
| Self-biased reference within 5% of its final current after a supply ramp (us) | at most 1 | 0.04908 | 0.03417 | 0.06069 | pass | bias_start | schematic |
| Calibration cases run by the self-checking logic bench around the model (cases) | at least 32 | 131 |  |  | pass | logic_bench | RTL of anp_cal with the detector model |
| Failed checks in the self-checking logic bench (cases) | at most 0 | 0 |  |  | pass | logic_bench | RTL of anp_cal with the detector model |
| Outputs unknown after reset in Icarus (outputs) | at most 0 | 0 |  |  | pass | logic_bench | RTL of anp_cal with the detector model |
| Worst setup slack of the routed logic at the slow and fast corners with a 5% derate (ns) | at least 0 | 0.108 |  |  | pass | logic_flow | routed netlist of anp_cal |
| Worst hold slack of the routed logic at the slow and fast corners with a 5% derate (ns) | at least 0 | 0.0756 |  |  | pass | logic_flow | routed netlist of anp_cal |
| Routing and design-rule violations of the routed logic (violations) | at most 0 | 0 |  |  | pass | logic_flow | routed netlist of anp_cal |
| Generator pulses with the polarity of their bit, of 8 sent, worst of the starts from each stored state of its latches (bits) | at least 8 | 8 | 8 | 8 | pass | startup | extracted anp_mixer, other blocks schematic |
| Failed checks of the logic bench's cases on the corner's measured detector (cases) | at most 0 | 0 | 0 | 0 | pass | model | model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic) |
| Logic bench cases ending off the nearest code on the corner's measured detector (reported) (cases) | reported (stretch) | 0 | 1 | 0 | stretch | model | model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic) |
| Generator pulses with the polarity of their bit, of 8 sent (bits) | at least 8 | 8 | 8 | 8 | pass | pulsegen | extracted anp_mixer, other blocks schematic |
| Worst null depth of the generator's pulses times an ideal 5.3 GHz LO, neighbours' tails included (dB) | at least 22 | 31.11 | 28.06 | 27.83 | pass | pulsegen | extracted anp_mixer, other blocks schematic |
| Phase margin of the shared bias reference loop with its outputs loaded (deg) | at least 60 | 77 | 71.26 | 75.94 | pass | bias_loop | schematic |
| LF spectral peak of the generator's pulses (median of the burst) (MHz) | 425 to 575 | 708.5 |  |  | fail | pulsegen | extracted anp_mixer, other blocks schematic |
| How far the LF spectrum stays under its peak above four times the peak frequency, worst pulse (dB) | at least 25 | 14.84 | 15.56 | 14.07 | fail | pulsegen | extracted anp_mixer, other blocks schematic |
| Hold difference over an in-phase tone at the primary, 4 ns after the hold connects (V/V) | at least 0.3 | 0.5837 | 0.5542 | 0.4255 | pass | detector | schematic |
| Share of one step's held difference still on the hold at the next step's comparison (5 % of the step before the last one is under 0.1 LSB) (%) | at most 5 | 0.00346 | 3.824 | 0.000236 | pass | detector | schematic |
| Comparator decision with the tone's sign, taken within the 2 ns comparison cycle (decisions) | at least 1 | 1 | 1 | 1 | pass | detector | schematic |
| StrongARM input offset sigma before any trim, at slow and fast (mV) | at most 1 |  | 0.5841, sigma of 30 samples | 2.069, sigma of 30 samples | fail | offset | schematic |
| Outputs of the routed logic that a decode of several flops could glitch (outputs) | at most 0 | 0 |  |  | pass | logic_flow | routed netlist of anp_cal |
| Failed checks of the logic bench run on the routed netlist (checks) | at most 0 | 0 |  |  | pass | logic_flow | routed netlist of anp_cal |
| Outputs of the routed netlist unknown after reset in Icarus (outputs) | at most 0 | 0 |  |  | pass | logic_flow | routed netlist of anp_cal |
| Model: tone at f_LO with the generator idle, over the pulse peak (dB) | reported | -51.79 | -53.23 | -49.63 | reported | model | model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic) |
| Model: bit-independent part of the tone at f_LO, over the pulse peak (dB) | reported | -54.55 | -50.9 | -65.57 | reported | model | model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic) |
| Model: calibrations within -30 dB, 1000 draws of this corner's spreads (%) | reported | 100 | 100 | 100 | reported | model | model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic) |
| Model: worst residual of the 1000 draws (dB) | reported | -37.93 | -41.66 | -33.64 | reported | model | model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic) |
| Logic cases off the nearest code with this corner's measured detector (cases) | reported | 0 | 1 | 0 | reported | model | model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic) |
| Logic cases off the nearest code, detector within the design's range (cases) | reported | 1 |  |  | reported | logic_bench | RTL of anp_cal with the detector model |

<!-- results end -->

The residual LO is the peak amplitude of the load voltage with the generator idle, relative to the pulse's peak, as the specification defines it. The tx bench prints its tones at f_LO and 2f_LO beside it as diagnostics (see the design notes). Both drawn cells pass the kit's KLayout DRC with no error and match their schematics in LVS (SIGNOFF PASS for signoff/anp_mixer.toml and signoff/anp_trimdac.toml in the same `.ci/run`). signoff/anp_crossings.toml holds the swing at the weakest crossing of the specification's ranges, fast transistors with worst-case passives at 85 C and both ends of the supply, where the whole analog core runs the tx bench's channel search and its pulses after the wake are measured (row swing_fast_wcs: 327.4 mVpp at 1.32 V and 277.2 mVpp at 1.08 V, SIGNOFF PASS in the same `.ci/run`). The rows that are not met yet, and the parts not built yet, are listed in [signoff/pending](signoff/pending), which CI prints.

![Burst and single-period spectrum at tt](doc/tx_burst_tt.png)

The plot shows the 8-bit burst at the antenna and the spectrum of its worst pulse, from the tx run at tt of the same `signoff run` (extracted mixer and DAC, the rest schematic), drawn by `benches/post/tx_post.py --plot`.

| Mixer | Trim DAC |
|---|---|
| ![Mixer layout](doc/anp_mixer_layout.png) | ![Trim DAC layout](doc/anp_trimdac_layout.png) |

The layouts are drawn by layout/anp_mixer.tcl (6,159 um2) and layout/anp_trimdac.tcl (5,848 um2), areas from the same `.ci/run`, and the pictures by `make pictures`.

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

`make review` runs the design review's sampler-loading and sensing-angle runs at typical, `make review-corners` the mixer headroom check at the three corners and a 10-sample mismatch tx run at fast, and `make crossings` each block's shortest bench at the crossings of the specification's ranges. `signoff sim benches/review/crossings.toml tx --corner NAME` runs the whole transmitter at one of the crossings of passives against transistors listed there, as recorded in the design notes. `make mismatch-sweep` calibrates and then sweeps all 32 trim codes in each of the 10 mismatch samples at typical, and writes `build/mismatch_sweep/table.md` (about 25 CPU-minutes a sample on a 2.0 GHz host, three samples at a time). It is not part of CI, and its results are recorded in the design notes. `bash .ci/run` does what CI does: build, test, `signoff run` on every configuration, and print the pending list.

### Ports of anp_tx

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V RF and analog supply and ground (1.08 to 1.32 V) |
| vddd | supply | 1.2 V supply of the comparator, the DAC drivers and the logic |
| clk | input | 500 MHz reference clock for a 500 Mpulse/s burst |
| data | input | Bit to send, latched on the rising clock edge. 1 gives a positive first lobe. data and tx_en change after a rising clk edge: min 0.2 ns, typ 0.3 ns, max 0.8 ns. A data edge at the rising clock edge itself can latch the wrong bit |
| rst_n | input | Power-up reset, active low. It must stay low for at least 1 us after the supplies are valid and clk is running, so that the bias reference has settled before calibration. Its release starts calibration |
| tx_en | input | Burst enable, sampled on rising clock edges like data. The first bit is the one latched on the fourth rising edge after tx_en is seen high, and the last bit is the one latched on the last rising edge with tx_en high. If tx_en is raised again within two clock cycles after it was seen low, while the VCO and the mixer are still on, or is already high when ready rises, the generator is not held idle, and the first bit is the one latched on the first rising edge with tx_en high. |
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
