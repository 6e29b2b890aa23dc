Design review
=============

The architecture plan was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases through the plan by hand and reported ten distinct faults (R1 to R10).
A second reading of the plan and the specification found four more cases (C1 to C4). Each was
fixed in the plan or the design, and each is covered by a test or a run listed here. The first cut
was then reviewed (F1 to F6), the requirements for closing the corners were read again (V1 to V5),
and the revised plan was reviewed once before its design (G1 to G9). Figures come from the
schematic unless a line says extracted. What is not fixed stands on the pending list.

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
       bits_ok counts all 8 bits. The logic bench (benches/logic_bench.sv) checks the edge count.
   * - R5
     - Quad and transconductor gates at the same bias put the transconductor into triode at each
       LO crossing and starved the tails at the slow corner.
     - blocks the specification at slow
     - Quad gates at the tank's DC (vdd), transconductor gates at 0.82 V.
     - tx swing and null_depth at slow pass in signoff run. The operating point with the LO frozen
       at a crossing and the lobe at its peak (benches/review/headroom.sp, ``make
       review-corners``, schematic) shows that the fix is not enough: at slow the low-side tail is
       up to 65 mV and the high-side transconductor up to 81 mV short of saturation. On the
       pending list (mixer_headroom), with the analysis in the design notes.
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
       mismatch tx run at fast (``make review-corners``, extracted mixer and DAC, the tree of the
       CI run) gave in every sample 8 of 8 bits, a residual after calibration (f_LO tone) of -49.7
       to -36.6 dB, a null of 20.2 to 25.9 dB, 285 to 310 mVpp and f_LO of 5.277 to 5.328 GHz.
       The idle waveform's peak, which includes the 2f_LO tone, read -31.6 to -29.5 dB
       (lo_harmonics on the pending list).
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

Review of the first cut
-----------------------

The first cut was read as at a design review, and its waveforms were examined (F1 to F6). Each
finding is listed with its fix and the run that covers it. Figures come from the schematic
unless a line says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - F1
     - The lobes are flat-topped, 0.50 ns at tt, so the LF spectrum peaks at 731 MHz against the
       design point near 500 MHz, with its first sidelobe only 14.7 dB under the peak. The lobes
       span 0.43 to 0.65 ns over the corners.
     - misses the design point
     - Not fixed after three recorded attempts, none taken into the design. Attempt 1, a
       delay-locked loop on four delay cells with a 40 uA pump and ramp-driven gates, placed the
       peak at 550.5 MHz at tt, but its sidelobe was 19.5 dB at tt and 18.1 dB at fast and its
       loop settled into a limit cycle at fast. Attempts 2 and 3 used a linear loop with one
       equilibrium (locked in 0.053 to 0.074 us at every corner) and gates ramped between
       clamps. Attempt 3 met every generator row at tt (545.5 MHz, 28.77 dB), but reached only
       19.1 dB at fast, its pulse came too late to measure at slow and the OTA loop lost its
       crossing at slow. The ramps come from fixed currents into MOS capacitance, so their
       length follows the corner while the loop holds the lobes. The design notes record all
       three, with the lobe shape that the row needs.
     - generator_peak and generator_sidelobe rows (pulsegen bench), on the pending list with
       their best figures.
   * - F2
     - In 10 mismatch samples the residual after calibration ended at -35.5 to -43.6 dB whatever
       the code, and calibration made two samples worse.
     - defeats the calibration
     - The trim step is four times larger. The sweep of every sample found no quadrature floor
       and no systematic detector offset. The comparator compared near 0.75 V of hold common
       mode instead of 0.6 V, so the hold nodes are now biased at 0.6 V (anp_holdbias). The
       floor of the first cut's figure was a 2f_LO tone that no code reaches, so the residual
       is now the feed-through tone at f_LO, and the peak of the idle waveform and its 2f_LO
       tone are reported beside it.
     - make mismatch-sweep (design notes, Calibration in mismatch): 8 of 10 samples within
       0.4 dB of their sweep's best, samples 1 and 9 one code away and on the pending list;
       residual_lo_mismatch row.
   * - F3
     - vtune was held at 0.7 V, which put f_LO at 4.93 GHz at fast, off the WLAN band, with 7 %
       of swing margin.
     - margin, and the operating point
     - The tx bench searches vtune for 5.300 GHz at each corner, and prints f_LO.
     - tx bench in the CI run: f_LO 5.298 GHz at tt, slow and fast, swing 340, 380 and 290 mVpp
       (1.3 dB over 250 at fast, extracted mixer and DAC).
   * - F4
     - The shared bias loop had no stability run.
     - a requirement not shown
     - Loop gain by a series voltage injection at the M2 gate. The first run showed 35 degrees of
       phase margin, and a 2.5 kohm series resistor with the compensation capacitor now gives 71
       to 78 degrees.
     - bias_loop_stability row (bias_loop bench, at least 60 degrees) at every corner.
   * - F5
     - The pulsegen and ota_loop benches loaded the generator with ideal 1.6 mA sinks.
     - ideal element beside an IP block
     - Both benches load lf_p and lf_n with anp_mixer fed from anp_bias, its outputs into the
       bench output network.
     - pulsegen and ota_loop benches.
   * - F6
     - One tx run took 16 to 20 CPU-minutes on a 2.0 GHz host, and the whole CI run 43 minutes
       on 8 cores there.
     - CI can fail on a slower machine
     - The CPU time is a budget of at most 25 first-cut tx runs. The review runs left CI for
       ``make review``, the drawn cells are simulated from merged extractions, and the sweep
       is one run per corner.
     - CPU times in the design notes (Run times).

Review of the revised requirements
----------------------------------

The requirements for closing the corners were read once more, by hand, for requirements that
contradict each other, the physics or the tools. Five faults were found (V1 to V5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - V1
     - The extracted view multiplies devices, a vtune search per sample runs the whole netlist
       again, and a lock run of the generator costs about three tx runs, so a one-third CPU cut
       cannot hold.
     - CI cannot finish on a slow 2-core host
     - The budget is at most 25 first-cut tx runs of CPU on the same host. The drawn cells are
       simulated from merged-finger extractions. The search runs on the nominal models, and the
       lock bench runs the loop alone.
     - Merged extraction: the mixer has 18 devices (178 with every finger) and the DAC 43 (194).
       CPU times in the design notes (Run times).
   * - V2
     - A delay-locked loop sets the lobe width, not its shape. Rectangular lobes into one pole
       stay near -15 dB above four times the peak.
     - wastes effort
     - Width by the lock, shape by the shaping stage.
     - generator_sidelobe row (pulsegen bench) at every corner.
   * - V3
     - A pulse that leaves 1 % of its energy in the next period can still fill the null to 16
       or 17 dB after an opposite neighbour.
     - a compliant pulse could fail the null row
     - The generator is judged by generator_null with equal and opposite neighbours.
     - generator_null row (pulsegen bench) at every corner.
   * - V4
     - Two-phase accumulation with the LO swapped cannot settle in 8 ns a bit and leaves the
       comparator's offset untouched.
     - wastes effort
     - A larger LSB first, then auto-zero or an offset trim only if the detector's error still
       exceeds half an LSB.
     - The DAC step is four times larger (47.5 uA a code, trimdac bench). The mismatch sweep
       (make mismatch-sweep) measures the detector's error.
   * - V5
     - With a quadrature floor the SAR settles on the sensing axis, up to 1 or 2 LSB from the
       sweep's best code, while the residual loses only about 0.1 dB.
     - a sound design would miss a code-based aim
     - Each sample's residual is aimed within 1 dB of its sweep's best, with the code difference
       explained.
     - make mismatch-sweep, table in the design notes.

Review of the revised plan
--------------------------

The revised plan (the generator locked and ramp-driven, a four times larger trim step, the LO
on channel 60 and the drawn core) was reviewed once before design, by hand, against the
specification alone. Nine faults were reported (G1 to G9).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - G1
     - The plan quotes no tuning range at the corners, and vtune 0.7 V gave 5.68 GHz at slow and
       4.93 GHz at fast, so channel 60 might lie outside a corner's range.
     - blocks the specification
     - None needed, because the plan quoted no measured range. The tuning bench measured 4.83 to 5.91
       GHz at slow and 4.63 to 5.56 GHz at fast, which hold 5.3 GHz.
     - tuning rows at every corner; in the CI run the tx bench's search found vtune 0.695, 0.494
       and 0.928 V at tt, slow and fast.
   * - G2
     - A delay-locked loop with a 0.67 us time constant needs about 3 us to lock, which a 95 ns
       transmitter run cannot afford.
     - blocks the specification
     - Lock fast, within the calibration in which the generator is idle.
     - Attempt 1 (F1) locked 0.12 to 0.16 us after the supply ramp with 40 uA onto 0.25 pF, but
       settled into a limit cycle at fast. Not taken into the design.
   * - G3
     - Triangle lobes locked to a third of the period peak near 600 to 640 MHz.
     - costs margin
     - Lobes of about 0.8 ns.
     - Attempt 1 (F1) reached 550.5 MHz with lobes of about 0.65 ns. The present generator gives
       724.5 MHz (generator_peak row, pending).
   * - G4
     - Triangle lobes at the same peak current lose area, so the swing could fall under
       250 mVpp at fast.
     - blocks the specification
     - Raise the peak pull current.
     - Attempt 1 (F1) could not: 1.2 or 1.4 times the pull current left the OTA loop with no
       unity-gain crossing at slow. The present generator keeps its lobes, and the tx swing is
       in the README.
   * - G5
     - Half an old LSB plus three sigma of detector error explains at most -45 dB, so the
       -35.5 dB floor after calibration is a quadrature part or a systematic detector offset that
       a larger step does not remove.
     - costs margin
     - Sweep each mismatch sample first and separate the in-phase and quadrature parts.
     - make mismatch-sweep (F2).
   * - G6
     - The plan gave the DAC's full scale as 63 units, 1.5 mA. Five binary bits make 31 units,
       744 uA, and at an end code one tail carries 2.34 mA.
     - costs margin
     - The full scale is 31 units of 24 uA plus the half-unit, 756 uA. The headroom is checked
       at slow with the lobe at its peak.
     - headroom deck (R5 below).
   * - G7
     - A netlist writer of the project's own duplicates Magic's merge option, and keeping only
       half of Magic's capacitance could understate the LO-to-RF coupling.
     - wastes effort, costs margin
     - Magic's own ``ext2spice merge aggressive`` merges the fingers. layout/merged_netlist.py
       only orders the ports, names the devices as the schematic does and drops dummies. Every
       coupling capacitance is kept.
     - The merged netlists keep all of Magic's 429 fF (mixer) and 755 fF (DAC) of wiring.
   * - G8
     - An 8 ns search measures the LO while its amplitude still settles, about five cycles per
       step.
     - costs margin
     - The search measures ten periods from 8.5 ns, 8 ns after the enable, at the transmitter
       run's 2 ps step, and clamps vtune to 0.1 to 1.1 V.
     - tx in the CI run: 5.2996, 5.3000 and 5.3000 GHz in the search, 5.298 GHz in the burst at
       tt, slow and fast.
   * - G9
     - 25 first-cut tx runs are at least 37.5 CPU-minutes on the fastest host, and an
       exhaustive sweep of separate runs would cost about 50 tx runs.
     - wastes effort
     - The sweep steps the code inside one run per sample.
     - make mismatch-sweep; CPU times in the design notes.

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

Review of the drawn and modelled transmitter
--------------------------------------------

The landed transmitter was read again with its clean-clone CI run, its waveforms and an
independent FFT of them, and sixteen findings were reported (S1 to S16). The figures in the last
column come from runs of the repaired tree (``signoff sim signoff/anknotchpulse.toml BENCH
--corner C --samples 0``) with the extracted mixer and DAC and the other blocks as schematics,
unless the line names another run. The CI run's own figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - S1
     - At slow the shaper's push device is at the edge of saturation, push and pull differ by
       20 uA, the hold sits 82 mV under its reference with 2.84 dB of DC loop gain, and the same
       level leaves the mixer's tail 65 mV out of saturation.
     - costs margin at slow
     - Open. It goes with the generator's redesign, which gives the generator's hold and the
       mixer's gates levels of their own, with a row on the hold's DC error and loop gain and a
       headroom row at every corner.
     - Pending rows mixer_headroom and generator_hold_level.
   * - S2
     - The residual row took the f_LO tone, while the residual is defined as the peak amplitude
       at the load with the generator idle. By the peak the worst was -37.7 dB in mismatch and
       -38.6 dB at fast, against -41.1 and -44.5 dB reported.
     - figure not as specified
     - tx.residual_lo_db, the mismatch samples' residual and residual_precal_db are the idle
       window's peak over the pulse peak. The tones at f_LO and 2f_LO, split into parts in phase
       and in quadrature with the LO, are printed beside them. The mismatch sweep picks its best
       code by the same peak.
     - tests/test_txmeasure.py (a 1 mV tone under a 6 mV 2f_LO tone reads 7 mV; each quadrant
       of the tone's phase) and tests/test_mismatch_post.py. tx residual -47.97, -51.47 and
       -46.78 dB at tt, slow and fast, with the f_LO tone at -48.7, -52.1 and -48.4 dB, and
       -37.45 dB worst in the 10 mismatch samples of the CI run.
   * - S3
     - At slow the hold kept 31.7 % of the previous comparison and the detector gain fell to
       0.45. The comparator's offset was measured at tt only, and the sampler's comment
       contradicted the notes.
     - costs the calibration's accuracy at slow
     - The hold is shorted and disconnected for the first clock of steps 2 to 5 (a new flop in
       anp_cal drives hold_en). The hold switches are 64 um NMOS at a 0.42 vdd common mode,
       where they conduct at slow, and the comparator's tail is wider so that it decides within
       its 2 ns cycle at slow. The offset bench runs at slow and fast as rows of the project's
       own. No offset cancellation was built (see the pending list).
     - detector bench: gain 0.584, 0.554 and 0.426 and memory 0.0035, 3.82 and 0.0002 % at
       tt, slow and fast (rows detector_gain, hold_memory, detector_sign). Offset sigma of 30
       samples 0.925 mV at tt, 0.584 mV at slow and 2.07 mV at fast (pending
       comparator_offset_corners).
   * - S4
     - The wake bench loaded the VCO with ideal quad sources, held vtune at 0.6 V and started
       with the bias settled.
     - a row judged on an ideal load
     - The wake bench runs anp_txcore with the generator idle, the extracted mixer, the
       sampler and the shared bias, enabling the VCO and the mixer together as the logic does,
       at vtune 0.1 and 1.1 V through the tx bench's 1 kohm.
     - wake row in the clean-clone CI run of 77d14a5: 1.16, 2.45 and 1.40 ns at tt, slow and
       fast, the slower of the two tuning ends. The planted fault vco_kick_unwired gave 7.50,
       7.91 and 7.55 ns before the detector's repair, and is caught in the same CI run.
   * - S5
     - The merged extraction multiplied the first finger's junction areas by the finger count
       and dropped the rppd body's 1.85 fF, so the DAC's tails simulated 30.8 and 38.0 um2
       where the layout has 29.6 um2 each.
     - simulated netlist differs from the layout
     - layout/merged_netlist.py sums every finger's own areas and perimeters per net and
       splits each resistor body's capacitance to its ends.
     - tests/test_extraction.py in ``make test`` re-extracts both cells unmerged and compares
       per net area, perimeter and capacitance within 1 %. DAC tails now 29.64 um2 each.
   * - S6
     - The x_n trunk ran beside rf_p and rf_n had no x neighbour (rf_p-x_n 10.72 fF against
       rf_n-x_p 9.66 fF).
     - an uncommutated feed-through path
     - Both RF trunks and the x trunks run between grounded shields with the same neighbours.
     - Extracted pairs: x_n-rf_p 10.086 fF against x_p-rf_n 10.006 fF (layout/pair_caps.py).
   * - S7
     - lo_n coupled 1.10 fF into lf_p, the other LO-to-lf terms 0.07 to 0.11 fF.
     - an uncommutated feed-through path
     - Grounded metal1 to metal3 shields between the pair's gate lines and the quad, lf_p and
       lf_n routed as mirrors.
     - Every LO-to-lf term 0.006 fF or less.
   * - S8
     - ntail-tail_a 11.84 fF against ntail-tail_b 10.15 fF, lf_n-ntail 1.31 fF against lf_p
       0.23 fF.
     - tail imbalance that moves at every wake
     - The second tail row swaps its tracks, so both tails cross ntail and vss alike.
     - 11.09 against 11.05 fF, and 0.012 against 0.017 fF. Row mixer_quadrature (mixer alone,
       equal tails, ideal LO): quadrature feed-through -35.2, -56.1 and -36.0 dB against half
       a trim LSB at tt, slow and fast, against -23.3, -18.2 and -13.3 dB before.
   * - S9
     - Lines carrying about 1.6 mA were single 0.3 um wires entered by one via.
     - reliability
     - Widths and via counts from the kit's current-density limits (SG13G2 Process
       Specification, section 2.15, Maximum Current Densities; its 105 C values, since it gives
       none at 85 C), sized for 2.4 mA: 1.4 um trunks, 0.6 um row tracks, three cuts a junction.
     - Design notes, layout of the mixer; SIGNOFF PASS of signoff/anp_mixer.toml.
   * - S10
     - README, datasheet and notes carried figures of an earlier run, and no document named its
       run.
     - documents not true to the run
     - doc/write_results.py writes the README's results table and the datasheet's figures from
       a signoff run's report and command logs, with the commit, the host and each row's
       netlist kind.
     - tests/test_write_results.py; README and datasheet written from the clean-clone CI run.
   * - S11
     - The model's LO line was the highest Welch bin over the peak density, held a
       bit-independent part on an unbalanced sequence, and its plot's marker and title were off.
     - model figure not defined
     - The tone's amplitude at f_LO over the pulse peak, on a 1024-bit sequence with 512 of
       each bit, split into the idle residual and the bit-independent part, with a zoomed plot.
     - model bench: tone -45.1 dB at tt (tests/test_model_post.py).
   * - S12
     - The 1000-draw record's spreads were typed in.
     - model record not from the design
     - The model bench runs 8 mismatch samples at its corner (mixer and DAC with an ideal LO
       for the zeros and the quadrature, a comparator ramp for the offset) and fails without
       any of the three spreads.
     - model bench at tt, slow and fast (design notes, model).
   * - S13
     - The logic bench's cases stayed inside a gentler detector than the one measured, and 58
       of 123 cases at slow ended off by a code while the bench passed.
     - logic check not on the real detector
     - The model bench runs the logic bench's cases with the detector parameters it measured
       at its corner. A case off the nearest code is a listed miss.
     - rows model_logic_failures (0 at tt) and model_logic_misses (0 at tt, reported).
   * - S14
     - rst_n was released asynchronously but timed as a synchronous input.
     - reset release could be metastable
     - A two-flop reset synchroniser in anp_cal, asserted at once and released on a clock
       edge. The flow times its release by recovery and removal.
     - The logic bench releases rst_n at eight points of the clock period. ``make flow``:
       recovery slack 0.812 ns at slow, removal 0.193 ns at fast.
   * - S15
     - Mismatch samples reuse their corner's nominal vtune, so their LO lands 1 to 31 MHz from
       5.300 GHz.
     - the null may miss the channel in a real part
     - Open. The frequency-locked channel mode places the LO on the channel in each part.
     - Pending row channel_lock.
   * - S16
     - On other seeds calibration left a sample where it started, and in CI's sample 9 it made
       the residual worse.
     - calibration not trustworthy in mismatch
     - S3's repairs. ``make mismatch-sweep`` prints every sample's residual before calibration,
       after it and at the sweep's best code, with the misses listed.
     - make mismatch-sweep (design notes), run on the repaired detector with the mixer as drawn
       before its redraw: 8 of 10 samples on the sweep's best code, samples 3 and 6 one code off
       from the comparator's own offset (pending calibration_offset).

Review of the true-figures landing
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - T14
     - The launch latch could stay set with a, b and c high, so the generator sent nothing.
     - generator dead
     - Idle launching edges clear the latch.
     - startup bench: 8 of 8 bits from every stored latch state at every corner.
   * - T16
     - Swing 230.7 mVpp with fast transistors and worst-case passives at 1.32 V and 85 C.
     - misses the specification
     - 85 ohm degeneration, DAC reference 1.85 times.
     - swing_fast_wcs row: 327.4 and 277.2 mVpp at 1.32 and 1.08 V.
