Design review
=============

The architecture plan was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases through the plan by hand and reported ten distinct faults (R1 to R10).
A second reading of the plan and the specification found four more cases (C1 to C4). Each was
fixed in the plan or the design, and each is covered by a test or a run listed here. Figures come
from the schematic. Runs marked "not yet run" are on the pending list.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - R1
     - The generator's outputs had no DC path but the OTA, so the pull currents were integrated
       into a one-sided triangle or tiny lobes.
     - blocks the specification
     - Each output returns to an OTA-held node through rppd, so the output is current times R,
       smoothed. The built generator uses 750 ohm and 200 uA pulls into one shared hold node
       (see the design notes).
     - pulsegen bench (post pulsegen_post.py): lobe, window net area and LF peak at tt, slow and
       fast; tx null_depth at every corner. Figures in the table below.
   * - R2
     - The always-connected sampler loaded the primary by 3.5 to 4.5 dB, and a small coupling
       capacitor put its sensing phase 45 to 62 degrees off the trim's.
     - blocks the specification
     - Hold capacitors disconnected after ready, 1.18 pF coupling, sampler gates driven like the
       quad's, sensing angle held within 15 degrees.
     - review bench at tt: burst swing 274.6 mVpp with the hold capacitors connected and
       324.9 mVpp disconnected (1.46 dB). Sensing angle in the table below.
   * - R3
     - A sign-only SAR truncates, and the residual was budgeted by parts rather than as a vector.
     - blocks the specification
     - A half-unit moved from tail_a to tail_b during every comparison rounds the code. The
       residual is budgeted as one vector.
     - tx residual_lo at tt, slow and fast and in 10 mismatch samples; cal_sweep compares the
       SAR's code with the best code of all 32 (code error 0 LSB at tt); ``make mismatch-sweep``
       does the same in the 10 mismatch samples (design notes).
   * - R4
     - The generator fired on the first clock edge after tx_en while the VCO needed about 3.5 ns
       to settle.
     - blocks the specification
     - gen_en is asserted so that the first bit is latched on the fourth rising edge after tx_en
       is seen, 7 ns after the VCO is enabled.
     - tx bench: the radio is switched off after ready and woken by tx_en before the burst, and
       bits_ok counts all 8 bits. Icarus test tests/tb_anp_cal.sv checks the edge count.
   * - R5
     - Quad and transconductor gates at the same bias put the transconductor into triode at each
       LO crossing and starved the tails at the slow corner.
     - blocks the specification at slow
     - Quad gates at the tank's DC (vdd), transconductor gates at 0.82 V.
     - tx swing and null_depth at slow pass in signoff run. The operating point at slow with the
       LO frozen at a crossing: not yet run.
   * - R6
     - The null budget summed its terms wrongly and left out the monocycle's own slope.
     - costs margin
     - Null budgeted as a vector at the window edge.
     - Known-answer test tests/test_txmeasure.py: an ideal monocycle with tau of 450 ps gives
       29.6 dB. tx null_depth at every corner.
   * - R7
     - cal_sweep as 32 separate calibrations would take 32 to 38 minutes a corner.
     - costs margin
     - The SAR calibrates, and all 32 codes follow in the same transient on the same devices,
       1.3 ns a code and 3.5 ns after a change of three or more bits, 120 ns in all.
     - cal_sweep at tt: one run of 1428 s of CPU on a 2.0 GHz host shared with other runs
       (command.log), about 1.1 tx runs.
   * - R8
     - Data latched on the launching edge gave the old polarity to part of lobe 1 after each
       change of bit.
     - blocks the specification
     - Data latched on the rising edge, monocycle launched from the falling edge.
     - tx bench pattern 1 1 1 0 1 0 0 0 with a null depth for every pulse; null_depth is the
       worst of the 8.
   * - R9
     - A true sigma of 1.0 mV fails the 30-sample row about half the time.
     - blocks the specification by chance
     - 100 um2 input devices, 0.75 mV target for the whole bench, 2 pF hold capacitors.
     - offset bench, 30 samples: 0.758 mV sigma at tt.
   * - R10
     - A constant-gm reference scaled the LSB and the tails unlike the pulse over corners.
     - costs margin, blocks swing at slow
     - One reference on rppd feeds the tails, the DAC unit and the pulls.
     - bias_start at every corner (reference current 20.8, 19.8 and 18.3 uA at slow, tt and fast
       in the bias bench); tx swing and residual_lo at slow and fast in signoff run. The 10-sample
       mismatch tx run at fast: not yet run.
   * - C1
     - The next bit's rising edge flipped the steering while lobe 2 was still driven, most at
       slow or with a wide pw code, which fills the null by net area.
     - blocks the specification
     - The steering latch updates only after edge c has passed, so each pulse keeps its polarity
       to the end of lobe 2.
     - tx null_depth is the worst over every pulse of a pattern with equal and opposite
       neighbours; pulsegen bench reports the worst window net area at tt, slow and fast.
   * - C2
     - Lowering tx_en could cut the last pulse short or lose it.
     - blocks the specification
     - The last bit is the one latched on the last rising edge with tx_en high. The VCO and mixer
       stay on for two more clock cycles after tx_en is seen low.
     - tx bench lowers tx_en after its 8th bit, whose pulse is measured like the others. The
       Icarus test checks gen_en, vco_en and mix_en around the fall of tx_en.
   * - C3
     - The residual after calibration was measured while the sampler's hold capacitors still
       loaded the primary, which reads a quadrature residual too low.
     - blocks the specification
     - hold_en falls when the final code is applied, so the check window runs with the hold
       capacitors disconnected, as in a burst. The pre-calibration window is disconnected too.
     - tx residual_lo and residual_precal are measured in those windows.
   * - C4
     - Calibration could finish before the bias reference has settled after power-up.
     - blocks the specification
     - rst_n must stay low for at least 1 us after the supplies are valid and clk is running
       (port table in the README).
     - bias_start: the reference settles within 0.058 us at tt after a 100 ns supply ramp.

Figures of the review runs
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Lobe, differential peak (R1)
     - 303.2 mV at tt, 276.9 mV at slow, 278.9 mV at fast
     - pulsegen bench, signoff sim at each corner
   * - Worst window net area (R1, C1)
     - 1.76 % at tt, 2.94 % at slow, 1.64 % at fast
     - pulsegen bench, signoff sim at each corner
   * - LF spectral peak (R1)
     - 731 MHz at tt, 609 MHz at slow, 805 MHz at fast
     - pulsegen bench, signoff sim at each corner
   * - Worst null of lf times an ideal LO (R1, C1)
     - 31.6 dB at tt, 28.7 dB at slow, 27.4 dB at fast
     - pulsegen bench, signoff sim at each corner
   * - Swing loss with the sampler connected (R2)
     - 1.46 dB (274.6 against 324.9 mVpp)
     - review bench at tt
   * - Sensing angle (R2)
     - 14.1 degrees at 4.98 GHz, 9.5 at 5.30 GHz, 6.4 at 5.61 GHz
     - review bench at tt, vtune 0.53, 0.7 and 0.93 V
   * - SAR code against the best code (R3)
     - 15 and 15, 0 LSB (in-phase zero at 15.21, residual tone -48.4 dB at the SAR's code)
     - cal_sweep at tt

The generator figures come from its bench with anp_bias feeding it. The window net area at slow
(2.94 %) is over the generator's own 2 % design target, while the
null depth at slow still meets its row (see the README). The sensing angle at 5.0 GHz is within
1 degree of its 15 degree budget. The trim step seen by the detector agreed with the step predicted
from the two injections within 0.6 % at each frequency, which checks the method. The generator's LF peak sits above the
500 MHz design point because its lobes were shortened to fit the slow corner's longer delays.
Both are on the pending list.
