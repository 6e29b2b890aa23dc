Design notes
============

These notes record where the design departs from its architecture plan, and each design
failure met on the way with its cause and fix. Figures come from the schematic at the typical
corner unless a note says otherwise, and each names the run that made it.

Departures from the plan
------------------------

Mixer transconductor and quad sizes
   The sg13_lv NMOS threshold is near 0.47 V at typical, higher than the plan assumed. The
   transconductor pair is 64 um/0.13 um so that it carries its tail and the DAC's share at a Vgs
   of about 0.6 V, which leaves its tail node near 0.2 V. The quad devices are 32 um so that the quad's
   common source stays near 0.6 V at an LO crossing. The VCO benches are loaded with these quad
   gates.

Generator output network
   The four 750 ohm rppd resistors on lf_p, lf_n and the two dump nodes all return to one node,
   held by one OTA on 4 pF, instead of two nodes held by two OTAs. With 200 uA pulls, two separate
   hold nodes would each take 105 fC per lobe, a triangle worth about 2.7 % of a lobe's area. The
   shared node carries only the push less the pull. The second OTA's bias input now feeds the
   push mirror. The smoothing time constant with the mixer's gates is about 0.11 ns, so the tail
   of one pulse is under 0.6 % of its peak at the next window at every corner (pulsegen bench).

Generator timing
   Edge a is set by a pulse on the falling clock edge and reset by a pulse on the rising edge of
   c, so a late fall of c cannot block the next set. A falling clock edge whose registered enable
   is low clears the launch latch instead of setting it, so a launch that no c edge ended (a
   stored state of the latch at power-up) is cleared at the first idle clock edge, which anp_cal
   always gives before a burst. It cannot cut a pulse, because the last pulse of a burst ended a
   period earlier. The delay cells end in a NAND of the restored
   ramp and the input, so b and c fall two gates after their input without waiting for the ramp
   to recharge. The lobes last 0.50 ns at tt, 0.65 ns at slow and 0.43 ns at fast, shorter than
   the plan's design point, so that a pulse and its reset fit in one 2 ns period at slow. The LF
   peak is therefore 736 MHz at tt rather than 500 MHz.

Generator lobe balance
   The b prompt inverter is made larger on purpose (6 um/12 um): every ps it gains moves 2 ps from
   lobe 1 to lobe 2, which cancels the remaining skew of the AOI gates. The balance still rests on
   matched gate delays, so the worst window net area is 3.17 % at slow against the 2 % target
   (pulsegen bench of the clean-clone CI run of commit fecc9d3).

Mixer and VCO tail enables
   Both blocks mirror their 20 uA bias input up to a 100 uA internal diode before the tail
   mirror, because a 20 uA diode leaves the large tail gate creeping for several ns after an
   enable edge. This costs about 0.1 mA in each block.

Mixer degeneration and the DAC's reference
   The degeneration resistor is 85 ohm at tt (rppd, 4 um by 1.04 um, against 186 ohm at 2.6 um,
   from an operating point of the kit's rppd alone), and anp_bias gives the trim DAC 1.85 times
   the 20 uA of its other outputs. The tails then limit the pulse current at the
   weakest corners, where fast transistors with worst-case passives at 85 C leave the shared
   reference at 0.69 times its typical value and every factor of the pulse falls with it (see the
   design failures). The DAC's larger reference keeps the trim step's ratio to the pulse. Half an
   LSB over the mixer bench's swing is -50.81, -50.24 and -50.86 dB at tt, slow and fast, against
   -50.53, -50.22 and -50.44 dB with 186 ohm and equal references (mixer and mixer_quadrature
   benches of signoff/anp_mixer.toml, extracted). A tail with the whole DAC current on it stays
   within the 2.4 mA that the mixer's lines are sized for (see the current density below).

VCO tail current and kick
   The VCO tail is 2.0 mA (2.16 mA for the whole VCO), not 2.5 mA. With 0.8 nH per tank half the
   loaded Rp is about 500 ohm, so 2 mA already gives 0.33 V per side and more current would exceed
   the 0.35 V LO limit of the quad. The enable kick is a separate NMOS that pulls ind_p to vss
   during the pre-charge pulse, with a dummy on ind_n. A kick through the tail gave only about
   10 mV because the tail is barely on during the pulse.

Shared bias compensation
   anp_bias uses a 6 pF PMOS gate capacitor as its dominant pole. The loop's transconductance is
   about 1.5 mS against poles near 20 MHz, and a 150 fF MIM capacitor did not stop it oscillating.

Trim DAC half-unit
   The half-unit is steered to tail_b while half is high and to tail_a otherwise, not dumped to
   vdd. The tail difference then moves by one unit (half an LSB, since an LSB moves a unit from
   one tail to the other), so the SAR rounds. A half-unit dumped to vdd moves the difference by
   half a unit, a quarter of an LSB, and the code would be truncated towards the wrong side.

Hold common mode
   Each hold capacitor has its own rppd divider to 0.42 vdd (anp_holdbias, 29 kohm a side), like the
   sampling nodes. It was 0.6 V before the sign detector repair below. Without it the hold capacitors, isolated while hold_en is low, start from a
   leakage level of 0.88 V and are still near 0.75 V at the first comparison, because the
   sampling nodes pull them down only through their own 25 kohm dividers. The comparator's
   offset was characterised at 0.6 V, and at 0.75 V it was large enough to flip a comparison with
   -2.1 mV at its input (mismatch sample 2, see the calibration in mismatch below). The dividers
   leave the state after ready unchanged, since the hold capacitors are then disconnected.

Sign detector wiring
   The sign detector senses rf_n as its positive side. With this wiring cmp is high when the
   code is too high (tail_a heavy), which is the sense the SAR expects. The sign was found from a
   run with the hold capacitors connected and the code stepped from 16 to 0 to 31 (hold difference
   +1.5, +17 and -12 mV).

Comparator timing
   The comparator fires in the last clock cycle of each SAR step, 6 ns after the code changes.
   In steps 2 to 5 the hold is equalised in the first cycle, so it has 4 ns to settle (see the
   sign detector section).

Hold switches and comparator latch
   The sampler's hold switches were transmission gates at 0.6 V, and are single NMOS devices at
   0.42 vdd since the sign detector repair below. The StrongARM's outputs go through equal low-threshold inverters
   into a NOR set-reset latch. A NAND pair loaded the two outputs differently depending on its
   state, which gave a 5 mV systematic offset with hysteresis.

Comparator input pair
   The StrongARM input pair is 200 um/0.5 um (100 um2). Its tail is 16 um wide (4 um before the
   sign detector repair below). A long-L pair was too
   slow, and the higher gm/I cuts the share of latch mismatch that reaches the input.

Trim DAC step
   The unit devices are 8 um/3 um instead of 4 um/6 um. This gives four times the W/L at the same
   area and the same current density as the 26 um/6 um reference diode. With the DAC's 37 uA
   reference one code moves 84.7 uA of tail difference (trimdac bench at tt, extracted). Half an
   LSB at the antenna is then -44.8 dB of the peak of the mixer bench's pulse at tt (anp_mixer.toml,
   extracted). The steering switches are four times wider. The DAC's current flows into the
   tails on top of their own.

Shared bias loop zero
   A 2.5 kohm rppd resistor in series with the 6 pF compensation capacitor puts a zero near the
   pole of the mirror gate line (about 11 MHz). The loop had only 35 degrees of phase margin at
   tt with the capacitor alone (bias_loop bench). A capacitor 2.5 times larger reached 57 degrees,
   and the series zero reaches 71 to 78 degrees at every corner.

Channel search
   The tx bench places the LO on 5.300 GHz by its own vtune search at each corner. The search runs
   the whole analog core with the generator sending alternate bits, enables the VCO at 0.5 ns and
   measures ten LO periods from 8.5 ns, then corrects vtune by a secant step until it is within
   1.5 MHz. A mismatch sample searches on its corner's nominal models, because a separate deck
   would draw other mismatch than the transmitter run, so it reuses the typical corner's vtune.

Simulator options
   Every simulation runs with a 1 Gohm shunt on each node (rshunt). Without it the operating point
   of the whole transmitter failed at the slow corner at some vtune values and converged at
   others a few mV away. The shunt leaks 1 nA per volt, which is negligible on the design's
   nanosecond time scales and against its 20 uA bias branches.

Calibration logic
-----------------

Every output of anp_cal that drives an analog block comes from a flop, which is loaded with the
decode of the next state, so the output changes on the same clock edge as the state and no decode
of several flops can glitch. hold_en and half share one flop, and vco_en and mix_en share another.
gen_en is the AND of a flop and tx_en, so that it falls in the same cycle as tx_en and the last bit
sent is the one latched with tx_en high. The generator's input buffer registers gen_en on the
rising clock edge like data, and tx_en is synchronous to clk, so a short pulse of that gate between
two edges is never sampled. A registered gen_en would have sent one more bit after tx_en fell.

rst_n clears every flop at once, and its release passes a two-flop synchroniser, so the
sequence's flops see their reset end on the second rising clk edge after rst_n rises and start
counting on the third. Calibration therefore ends, and ready rises, two clock periods (4 ns) later
after a release than before the synchroniser. The first logic released rst_n straight to the
sequence's flops while the SDC timed it as a synchronous input, so a release near a clock edge
could start some flops one cycle before the others. rst_n is now a false path, and the
synchroniser's output to the other flops' reset pins is timed by OpenSTA's recovery and removal
checks (sta_recovery_removal_checks_enabled in the timing script). The tx bench and the sweep
decks of benches/common.tcl now release rst_n 0.3 ns into the run instead of 4.3 ns, so the
synchroniser's edges at 1 and 3 ns put the sequence's first edge at 5 ns as before. The tx bench
at tt then gave the figures of the last sign-off run (null 28.24 dB, residual -45.44 dB, code 15),
and cal_sweep at tt a code error of 0 LSB. Before that change cal_sweep read the SAR's code at
ready, which now came after its sweep had taken over, and gave code 0.

The timing at the pins is the same as before the output flops went in. An Icarus run of both
versions side by side over 50,000 clock cycles of random rst_n, tx_en and cmp (600 resets, inputs
changed at six points of each cycle, every output compared each 0.125 ns) found no difference, and
so did a 400 ns ngspice run of the two Verilator libraries through d_cosim and its bridges. Neither
comparison is kept as a test, because the logic bench checks the same timing against the
sequence.

Detector model
~~~~~~~~~~~~~~

model/anp_signdet_model.sv stands for the mixer's feed-through, the trim DAC and the sign detector
during calibration. Its real-valued inputs can be changed by a testbench from case to case:

.. list-table::
   :header-rows: 1

   * - Input
     - Unit
     - Meaning
   * - ft_i, ft_q
     - mV
     - LO feed-through at the output primary, in phase with the trim and in quadrature
   * - lsb
     - mV
     - In-phase step of one code
   * - angle_deg
     - deg
     - Angle from the trim's axis to the detector's axis
   * - gain
     -
     - Hold difference per mV of residual on the detector's axis, about 2/pi
   * - offset
     - mV
     - Comparator offset referred to the hold
   * - noise_sigma
     - mV
     - Gaussian noise of each comparison, seeded by the SEED parameter
   * - memory
     -
     - Fraction of the previous comparison's hold difference that is kept

The residual is ft_i + lsb (code - 16 - half/2) in phase and ft_q in quadrature. A set bit steers
current to tail_a, which makes cmp high in anp_tx, and the half-unit goes to tail_b, so it counts
half an LSB down. While hold_en is high, the hold tracks gain times the residual's projection
on the detector's axis, or zero with mix_en low. On each rising cmp_clk edge with mix_en high, the hold
difference becomes that value plus the offset, the noise and the memory of the previous hold
difference, and cmp takes its sign. cmp keeps its value between comparisons, like the SR latch.
The task restart(seed) restarts the noise and clears the memory. The model also outputs the
residual phasor (residual_i, residual_q) and the hold difference.

Logic bench
~~~~~~~~~~~

benches/logic_bench.sv runs anp_cal with the model in Icarus, and benches/logic_bench.tcl compiles
and runs it and prints its figures (``make logic``, about 1 s). It first checks the model against
known answers (residual at codes 0, 16 and 31, hold sign and gain, angle, offset, memory, the hold
frozen while hold_en is low, no comparison without mix_en, and the noise's sigma within 10 % over
4,000 draws). The calibration and burst cases follow:

.. list-table::
   :header-rows: 1

   * - Cases
     - Count
     - Setting
   * - Reset from power-up
     - 1
     - Registers unknown until rst_n falls
   * - Release of rst_n
     - 8
     - rst_n released 0.05 to 1.80 ns after a rising edge, in steps of 0.25 ns. The sequence must
       start on the third rising edge after the release
   * - Every code as the target
     - 64
     - Zero within 0.3 LSB of each code, random lsb (2 to 4.5 mV), angle (within 15 deg),
       quadrature (within 6 mV), gain (within 20 %), offset (within 1 mV), memory (up to 5 %)
       and noise of 0.02 mV
   * - End codes
     - 4
     - Zero at -6, -0.45, 31.45 and 40
   * - Near a rounding boundary
     - 16
     - Zero within 0.05 LSB of a boundary, noise of 0.1 LSB at the hold, memory up to 8 %
   * - tx_en during calibration
     - 4
     - Raised on each phase of the clk/4 divider, lowered and raised again before ready
   * - Bursts
     - 16
     - tx_en raised and lowered on every pair of divider phases, 0.3 or 1.0 ns after the edge
   * - Short gaps
     - 3
     - tx_en low for 1, 2 and 3 cycles in a burst
   * - Reset in calibration
     - 11
     - rst_n low on every third edge of the calibration, at four points of the cycle
   * - Reset in a burst
     - 4
     - rst_n low 2 to 5 cycles into a burst, with tx_en held high

A monitor compares the pins with the sequence just after each rising edge and just before the
next. Counting the rising edges from the third after rst_n rises, hold_en and half must be high on edges
8 to 27 only, cmp_clk on edges 11, 15, 19, 23 and 27, and ready from edge 32. vco_en and mix_en must
be on from edge 1 and then follow tx_en with two more edges after it is seen low. gen_en must
follow tx_en from the third edge after a wake (the generator then latches the first bit on the
fourth), and must be low in reset and during calibration. Each SAR decision must follow cmp, and
the code must not change between decisions or after ready until the next reset. A calibration
fails when its code lies further than half an LSB from the detector's zero. Where a comparison
came closer to its threshold than its own noise and memory, the largest such deviation widens
that window. A code that passes but is not the code nearest the zero (or, near a boundary, one
of the two nearest) is a miss. It is printed on a MISS line and counted in the misses figure,
and the case stays in. A failure is a broken sequence, a wrong SAR decision or an unknown output,
while a miss is what the detector's gain, memory, offset or noise made of a correct sequence.
The reset figure counts the outputs that are X or Z at any sample after the first fall of rst_n.

Given all seven detector parameters as plusargs (+lsb_mv, +angle_deg, +ft_q_mv, +gain,
+offset_mv, +noise_mv and +memory), the bench takes them for every case in place of the random
settings. It stops when only some are given. The model bench runs the same cases on the
detector it has just measured at its corner and prints them as model.logic_cases,
model.logic_failures, model.logic_reset_unknowns and model.logic_misses, with the MISS lines in
its log. tests/test_logic_detector.tcl checks that a quiet detector gives no miss, that a memory
of 0.33 gives misses and no failure, and that an incomplete set is refused.

.. list-table::
   :header-rows: 1

   * - Detector
     - Cases
     - Failures
     - Misses
     - Unknown outputs
   * - Within the design's range (``make logic``)
     - 131
     - 0
     - 1
     - 0
   * - Measured at tt (model bench)
     - 131
     - 0
     - 0
     - 0
   * - Measured at slow (model bench)
     - 131
     - 0
     - 63
     - 0
   * - Measured at fast (model bench)
     - 131
     - 0
     - 0
     - 0

The one miss within the design's range is code 8/1, which ended at 7. At slow the hold keeps
31.7 % of the previous comparison and the gain is 0.451, and 63 of the 131 cases end off the
nearest code (58 of the 123 cases before the release cases were added). The random cases first
stayed inside an LSB of 2 to 4.5 mV, a gain of 0.51 to 0.76 and a memory of 8 % at most, while
the measured detector has an LSB of 5.11 mV at tt and a memory of 31.7 % at slow, and a case off
by a code failed where it was strict and passed silently where it was not. The planted fault
sar_reads_cmp_inverted, in which the SAR reads cmp the wrong way round, gives 671 failed checks
(and 111 misses) on a patched copy.

Flow
~~~~

benches/logic_flow.tcl runs the stock OpenROAD flow on anp_cal with flow/anp_cal/config.mk and
flow/anp_cal/anp_cal.sdc (``make flow``). The flow repairs at its slow and fast library corners
(CORNERS = slow fast) with 50 ps of setup and hold margin. The SDC sets the 2 ns clock with 50 ps
of uncertainty, input delays of 0.2 to 0.8 ns, output delays of 0 to 0.6 ns, 10 fF loads and a 5 %
early and late derate on cells and nets. The design has 24 flops in 2,143 um2 of cells (33 %
utilization). After the flow, the bench times the routed design in one OpenSTA session for each
corner with that corner's Liberty alone. The kit's extraction rules hold one RC corner, so the
slow corner takes them 11 % up and the fast one 11 % down. It counts the router's remaining
violations, the antenna check, KLayout's DRC of the final GDS and the slew, capacitance and fanout
violators, and traces every output back through buffers and inverters to a flop (the
logic_outputs row). Last, it runs the logic bench on the routed netlist with the kit's cell models
in Icarus, without delays, which gives the same 131 cases with 0 failures and 0 unknown outputs
(the logic_netlist and logic_netlist_reset rows).

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow (1.08 V, 125 C)
     - 0.1117
     - 0.1181
   * - fast (1.32 V, -40 C)
     - 0.3696
     - 0.0760

The worst setup path is tx_en to gen_en through the AND gate, inside the 0.8 ns and 0.6 ns port
budgets. The worst hold path is the synchroniser's own flop to flop at fast. The recovery checks
of the synchroniser's release leave 0.812 ns at slow and the removal checks 0.193 ns at fast.
Routing, antenna, DRC and electrical violations are all 0. The flow took 116 s on one core with
nothing else running on a 2.0 GHz host, 207 s on a busy one and 70 s on the AMD EPYC host of the
synchroniser's run, and the DRC and timing about 10 s more.

Two things are left out. The DRC runs the kit's sg13g2_minimal deck with its global density rules
switched off, because they hold over a whole chip after its fill. On this macro alone they give 15
errors, every one a global density (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 and
their fill rules). The flow's ``make lvs`` fails as installed, so the flow has no LVS.

Schematics
----------

The cells that a reader opens first (anp_mixer, anp_vco, anp_strongarm and anp_trimdac) are drawn
as circuits, with devices joined by wires, the signal flowing from left to right and the supplies
at the top and the bottom. Net labels join only supplies, bodies and nets that pass between
sections. When they were redrawn from their earlier device grids, the netlist of each was compared
line by line with the one before (``make netlists``), and every device, net, port and the device
order (which sets the mismatch draws) is unchanged. The drawn mixer and DAC still match their
layouts in LVS (``signoff run signoff/anp_mixer.toml`` and ``signoff/anp_trimdac.toml``, SIGNOFF
PASS), and the planted VCO fault was rewritten for the new schematic with the same netlist change.

Layout of the mixer and the trim DAC
------------------------------------

The mixer and the trim DAC are drawn by layout/anp_mixer.tcl and layout/anp_trimdac.tcl, which
place the kit's own devices and draw every wire. Every size is a variable at the top of a script
and must follow the schematic. ``make layout`` writes the GDS, and layout/add_extblock.py adds
the EXTBlock layer that Magic leaves off rppd, inside the resistor's own cell because Magic reads
the resistor back only from there. ``make extracted`` writes the netlists that every bench
simulates. Both cells pass the kit's KLayout deck with no error and match in LVS
(``signoff run signoff/anp_mixer.toml`` and ``signoff run signoff/anp_trimdac.toml``, SIGNOFF
PASS, the DAC's planted fault dac_unit_via_missing caught).

Extraction
~~~~~~~~~~

Magic extracts the flattened cell, capacitance only, with one device per finger
(layout/extract_merged.tcl). layout/merged_netlist.py then joins the fingers that share gate,
bulk, size and drain and source nets into one device of ng fingers, drops the dummies, whose
terminals are all one net, and orders the ports as the schematic does. The junction areas and
perimeters are summed finger by finger on each net, because an end finger's outer strip is
larger than an inner finger's half strip. A resistor body is a node of its own in Magic's
netlist with no DC path, so its capacitance is moved half to each end of the resistor named in
Magic's .ext file, and the half that would close on that end itself is left out.

tests/test_extraction.py, run by ``make test``, extracts both drawn cells again without merging
and compares the drain and source area, the perimeter and the total capacitance of every net
with the merged netlist. It fails when any of them differs by more than 1 %. It takes about 2 s.
Its own cases in tests/cases/merge check a merge of three unequal fingers in both orientations,
a resistor body, and a garbled number and a missing .ext file, which must fail.

.. list-table:: Junction areas of the tail nets in the merged netlists (um2)
   :header-rows: 1

   * - Net
     - Earlier merge
     - Present merge
     - Every finger
   * - anp_mixer tail_a, tail_b
     - 57.8
     - 63.8
     - 63.8
   * - anp_trimdac tail_a
     - 30.8
     - 29.6
     - 29.6
   * - anp_trimdac tail_b
     - 38.0
     - 29.6
     - 29.6

The mixer's rppd body carries 1.85 fF in Magic's netlist (1.28 fF to vss, 0.28 fF to each tail,
1 aF to ntail), of which 1.57 fF now reaches the tails. Note that the kit's rppd model adds its
own body capacitance to its bulk unless its postsim parameter is set, so about 1 fF of the
body's capacitance to vss is counted twice.

.. list-table:: Devices
   :header-rows: 1

   * - Cell
     - Schematic
     - Magic, every finger
     - Merged
   * - anp_mixer
     - 18
     - 178
     - 18
   * - anp_trimdac
     - 100
     - 194
     - 43

The DAC bench took 291 to 312 s of CPU time a corner on the schematic, 193 to 197 s on the
merged netlist of the earlier merge and 657 s at tt on the netlist of every finger, and the
three gave the same step within 0.01 %.

Mixer
~~~~~

The core is drawn as rows, from the bottom: the degeneration resistor, two tail rows, two input
pair rows and two quad rows. Each split tail is 48 fingers of 5 um, drawn as four devices of 12
fingers in two rows, ABBA over BAAB. Each side of the input pair is four devices of 4 fingers in
two rows, ABBA over BAAB. The quad is 32 two-finger units in two rows of M3 M4 M5 M6 M6 M5 M4 M3,
with lo_p on the upper gate bars and lo_n on the lower. In the second quad row the rf tracks and
the quad source tracks (x_p, x_n) change places, so each LO line runs beside both sources and
both RF lines alike. Every track runs across the core to a vertical trunk on metal4 at one of
its sides.

The wiring is mirrored wherever one side of the pair could see a neighbour that the other does
not.

* tail_a and the LO trunks are on the left, and tail_b, the quad source trunks and the RF trunks
  on the right. The quad source trunks lie between two vss shields, and each RF trunk between
  two more, so x_p and x_n, and rf_p and rf_n, have the same neighbours. Both quad source
  tracks of every row run out to the far edge of the x_n trunk.
* Grounded shields of metal1, metal2 and metal3 (a substrate tie under two lines) lie between
  the pair's gate lines and the quad's LO lines, and between the pair's gate lines and the tail
  gate line. A metal3 shield lies between the two tail rows. Each sits 0.83 um from the gate
  line it guards.
* In the input pair rows the tail tracks lie outside the quad source tracks, so lf_p runs
  beside tail_a and lf_n beside tail_b. Both tail tracks run over both tail trunks. lf_p is
  joined on the left and lf_n on the right, each gate line crossing its own tail trunk twice.
* The second tail row swaps its tail tracks, so the tail gate line ntail runs beside tail_a in
  one row and beside tail_b in the other. The ntail and vss lines of both rows run over both
  tail trunks.

The paired coupling terms below come from the merged extraction
(``python3 layout/pair_caps.py build/extracted_merged/anp_mixer.spice``), before the redraw
(layout/anp_mixer.tcl of commit b82afbf, extracted with the present merge) and after it.

.. list-table:: Paired coupling capacitances of the extracted mixer (fF)
   :header-rows: 1

   * - Term
     - Before
     - After
   * - lo_p-rf_p, lo_p-rf_n
     - 1.192, 1.191
     - 1.197, 1.197
   * - lo_n-rf_p, lo_n-rf_n
     - 1.184, 1.184
     - 1.188, 1.188
   * - lo_p-lf_p, lo_p-lf_n
     - 0.069, 0.065
     - 0.000, 0.003
   * - lo_n-lf_p, lo_n-lf_n
     - 1.099, 0.110
     - 0.006, 0.000
   * - lo_p-tail_a, lo_p-tail_b
     - 0.001, 0.000
     - 0.001, 0.000
   * - lo_n-tail_a, lo_n-tail_b
     - 0.000, 0.002
     - 0.007, 0.000
   * - x_p-rf_p, x_p-rf_n
     - 14.690, 9.658
     - 22.132, 10.006
   * - x_n-rf_p, x_n-rf_n
     - 10.722, 14.745
     - 10.086, 22.051
   * - ntail-tail_a, ntail-tail_b
     - 11.845, 10.149
     - 11.092, 11.054
   * - lf_p-ntail, lf_n-ntail
     - 0.234, 1.308
     - 0.012, 0.017

The quad sources see their own polarity's RF line more than before, because the tracks are
wider. That term is a small feedback from the output and carries no LO. What matters is the
difference between the sides, which is 0.08 fF on both the direct and the crossed terms. The
largest terms left unequal are vss to x_n against vss to x_p (7.27 against 6.80 fF), because
x_n is the outer source track of the first quad row and the outer one of the second, next to
the shields, and lf_n to vss against lf_p to vss (9.56 against 8.54 fF), because lf_n crosses
the four shields on the right. Swapping the quad tracks to balance x against vss would unbalance
LO against x, which is worse.

The wider tracks and the shields add wiring capacitance: 18 fF on each RF line (61 against
43 fF), 35 fF on each quad source (99 against 64 fF) and 26 fF on each tail. The mixer bench
(``signoff run signoff/anp_mixer.toml``, extracted, bias from anp_bias) gives a swing of 373.1,
371.0 and 378.5 mV at tt, slow and fast, against 406.2, 387.4 and 390.4 mV before the redraw,
and a static LO line 63.6, 72.3 and 61.5 dB under the swing, against 60.4, 55.1 and 56.7 dB.

The transmitter's tx bench on the redrawn mixer
(``signoff sim signoff/anknotchpulse.toml tx --corner C --samples 0``, extracted mixer and DAC,
every other block from its schematic) gave:

.. list-table:: tx bench after the redraw
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Bits sent correctly (of 8)
     - 8
     - 8
     - 8
   * - Null depth (dB)
     - 28.82
     - 23.46
     - 26.75
   * - Residual f_LO tone after calibration (dB)
     - -48.52
     - -43.36
     - -47.79
   * - Idle peak after calibration (dB)
     - -48.2
     - -43.43
     - -46.6
   * - 2f_LO tone (dB)
     - -66.71
     - -70.82
     - -64.88
   * - Swing (mVpp)
     - 332.8
     - 364.0
     - 282.8
   * - Power (mW)
     - 7.94
     - 5.632
     - 9.721
   * - Calibrated code
     - 15
     - 16
     - 15

Current density
~~~~~~~~~~~~~~~

The kit's limits are those of the SG13G2 Process Specification (Rev. 1.2, section 2.15, Maximum
Current Densities), given for 11 years at 105 C. The kit gives none at 85 C, so the 105 C
limits are used, which is conservative there: 2 mA per um of width for Metal2 to Metal5 wider
than 0.3 um, 0.6 mA for a line of 0.2 to 0.3 um, and 0.4 mA per Via1 to Via4 cut. Every trunk
is sized for 2.4 mA, a tail with the trim DAC's whole current on it at an end code. That side of
the pair carries 2.07, 1.73 and 2.29 mA at tt, slow and fast (benches/review/headroom.sp, trunk_ma,
schematic). Every side of the pair and every quad source and RF line is
split over two rows. Where a track meets its trunk, Magic fills the crossing with three Via3
cuts.

.. list-table:: Lines that carry the tail and RF currents
   :header-rows: 1

   * - Line
     - Current (mA)
     - Width (um)
     - Limit (mA)
   * - tail_a, tail_b, x_p, x_n, rf_p, rf_n trunks (Metal4)
     - 2.4
     - 1.4
     - 2.8
   * - Tail and quad source tracks of one pair row, and quad source tracks of one quad row (Metal3)
     - 1.2
     - 0.6
     - 1.2
   * - RF tracks of one quad row (Metal3)
     - 1.0
     - 0.6
     - 1.2
   * - Tail tracks of one tail row (Metal3)
     - 0.8
     - 0.6
     - 1.2
   * - vss track of one tail row (Metal3)
     - 1.6
     - 1.0
     - 2.0
   * - vss bus (Metal4)
     - 3.2
     - 1.8
     - 3.6
   * - Track to trunk (Via3)
     - 1.2
     - 3 cuts
     - 1.2

A strip via carries at most 0.3 mA on average. The degeneration resistor carries the lobe
current, about 0.9 mA at its peak and none on average, and keeps 0.3 um lines.

Feed-through in quadrature
~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim cancels the LO line at the load only along the direction in which one trim code moves
it. The part of the line across that direction is reached by no code, so it must be small
against the trim's resolution. The mixer_quadrature bench (benches/mixer_quadrature.sp, row
mixer_quadrature of signoff/anp_mixer.toml) feeds the extracted mixer from the shared reference,
drives the LO from a bench source and holds lf_p and lf_n at their idle level. The tails carry
the trim DAC's mid-scale share, equal and then one LSB apart, scaled with the reference measured
in the bench. The row takes the line with equal tails, across the change that one LSB makes,
against half that change, and must be at least 6 dB under it.

.. list-table:: Quadrature part of the LO line against half a trim LSB, extracted mixer (dB)
   :header-rows: 1

   * - Corner
     - Before
     - After
     - Half an LSB at the antenna after (uV)
   * - tt
     - -23.3
     - -35.2
     - 1110
   * - slow
     - -18.2
     - -56.1
     - 1144
   * - fast
     - -13.3
     - -36.0
     - 1138

These come from ``signoff sim signoff/anp_mixer.toml mixer_quadrature --corner tt,slow,fast
--samples 0`` on each extraction. With the schematic (``--schematic``) the part across is at the
bench's floor of 1 pV, as the schematic is exactly symmetric. A variant of the bench that was
not kept, with the extracted trim DAC at codes 15 and 16 in place of the bench's tail currents,
gave -22.6, -26.0 and -25.1 dB after the redraw, and -25.2 dB at tt with the schematic mixer.
The DAC's own code-dependent capacitance on the tails then dominates, so the row keeps the
mixer apart from it.

Trim DAC
~~~~~~~~

The 63 unit devices and one inner dummy form an 8 by 8 array inside a ring of 36 dummies. Each
quarter of the array holds the same pattern mirrored about both axes, so every bit has its
centroid at the centre. The tail_a switches sit in one row above the tail_b switches, drawn and
wired alike.

The merged DAC has fewer devices than its schematic, because the units of one bit become one
device and the dummies are dropped. One unit mismatch draw per bit then stands for the bit's
units, with the same sigma for the bit's current.

Design failures of the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Merged junction areas
   Magic's aggressive merge writes a merged device as its first finger with M=k, and the first
   merge script scaled that finger's junction areas by k. The inner fingers' half strips are
   smaller than an end finger's strip, so the mixer tails got 57.8 against 63.8 um2 and the
   DAC's tails 30.8 and 38.0 against 29.6 um2, and the 1.85 fF on the rppd body was dropped.
   The merge now starts from Magic's netlist of every finger, and tests/test_extraction.py
   compares the two per net.

RF trunk beside a quad source trunk
   The x_n trunk ran 0.5 um from rf_p over about 10 um and rf_n had no source trunk beside it,
   which gave rf_p-x_n 10.72 against rf_n-x_p 9.66 fF. Vss shields on both sides of each RF
   trunk and of the source trunk pair fixed it (10.09 against 10.01 fF).

LO into the pair's gate
   The pair's lf_p gate line ran 1.36 um from the quad's lo_n gate line over the whole core with
   only a metal1 tie between them, which gave 1.10 fF from lo_n to lf_p. A metal3 shield alone
   left 0.075 fF through the metal2 gate pads, and a metal2 line over the same tie brought it to
   0.006 fF.

LO trunk beside the RF trunk of its own polarity
   The first floorplan had each LO trunk beside the RF trunk of its own polarity, which gave
   2.36 fF from lo_p to rf_p against 1.18 fF to rf_n and a static LO of 15 mV peak to peak at
   the antenna. The LO trunks were moved to the left of the core, away from every source and RF
   trunk.

Quad source trunk beside the LO trunks
   The second floorplan had the x_p trunk beside the LO trunks and x_p on the same side of each
   quad row as lo_p, which gave 7.53 fF from lo_p to x_p against 1.29 fF from lo_n to x_p (and
   6.19 against 1.17 fF on x_n). LO coupled unequally into the two quad sources is commutated
   into a differential 2f_LO tone, -34.5 dB of the pulse peak at tt in the tx run, that no trim
   code cancels. Swapping the rf and source tracks in the second quad row, with the source
   trunks on the right, brought the tone to -47.8 dB in the same run (``signoff sim ... tx
   --corner tt --samples 0``, extracted mixer and DAC).

Tail rows not mirrored
   The tail gate line ntail ran beside tail_a in both tail rows and crossed only the tail_a
   trunk, which gave ntail-tail_a 11.85 against ntail-tail_b 10.15 fF, and lf_n ran 1.36 um from
   ntail. Swapping the tail tracks in the second row, running ntail and vss over both trunks,
   and the shields fixed it (11.09 against 11.05 fF, lf_n-ntail 0.017 fF).

Design failures
---------------

Generator lost every second launch at slow
   At slow, edge c rose as the next set pulse arrived, and edge a stayed high, so the tx bench
   sent 4 of 8 bits at slow. A fixed reset pulse alone was not enough, because the delay chain
   then recovered one cell after another. The NAND output stage of the delay cell and shorter
   ramps fixed it, and the next signoff run sent 8 of 8 bits at every corner.

Generator tails reached the next period
   The first generator smoothed its lobes with 2 kohm on the 64 um transconductor gates, so each
   lobe rose for its whole length and the tail of lobe 2 reached into the next pulse's window. The
   tx bench gave per-pulse nulls of 4 to 28 dB at tt, worst after a change of bit. 750 ohm with
   200 uA pulls and the shared hold node brought every pulse to 30 dB or more at tt.

Generator reset pulse too weak
   A reset pulse of three inverters no longer flipped the launch latch once its NANDs were
   enlarged, which stopped the generator at every corner. Five inverters fixed it.

Swing short with fast transistors and worst-case passives
   With ff MOS and wcs passives at 85 C and 1.32 V the burst's swing at the antenna was 230.7 mVpp
   against the specification's 250, and 200.8 mVpp at 1.08 V (tx bench, crossings below), while
   the fast corner gave 280.4. The shared reference is an rppd-referenced Vgs over R, so
   it falls to 0.69 times its typical value there (13.7 against 19.8 uA, bias_start bench), and
   the lobe, the tails and the LO fall with it, while the 186 ohm rppd degeneration rises. The
   swing_fast_wcs row of signoff/anp_crossings.toml (the tx bench's channel search with the
   generator sending alternate bits at mid-code, swing_post.py) gave 236.9 mVpp at 1.32 V on
   that design. Raising the tails and the DAC 1.25 or 1.5 times alone gave 248.6 and
   263.1 mVpp, because the degeneration set most of the pulse current. 152 ohm with 1.25 times
   the tails reached 268.8 mVpp, and 120 ohm with the mixer's reference at 0.84 and the DAC's
   at 1.4 times 278.9 mVpp at 1.32 V, but the tx bench at 1.08 V and 85 C still gave 231.2 mVpp,
   where the lobe (508 against 632 mVpp at tt) and the LO (1027 against 1371 mVpp) had fallen
   too. Pulls of 240 uA for larger lobes gave 274.2 mVpp there, but left the hold OTA's loop with
   no unity-gain crossing at slow, since the push source runs out of headroom, and were not kept.
   The design kept has 85 ohm of degeneration with equal tail references and the DAC at 1.85
   times, so the tails limit the pulse at the weak corners. swing_fast_wcs gives 327.4 and
   277.2 mVpp at 1.32 and 1.08 V. Its margin is smallest at 1.08 V and 85 C.

Generator held a launch that nothing cleared
   The launch latch was cleared only by the pulse that the rising edge of c makes. With a, b and
   c all high that edge never comes, and the set pulse can only set, so the generator sent
   nothing for as long as the part stayed powered. The operating point of the transmitter lands
   in that state in some mismatch samples. The startup bench starts the generator, loaded as in
   anp_txcore, from each stored state of its six latches, found in the netlist: the launch latch,
   the data and enable registers' master and slave latches and the steering latch. Started with
   a and b and c high, the generator sent 0 of 8 bits at tt, slow and fast, and 8 of 8 from the
   opposite states (``signoff sim signoff/anknotchpulse.toml startup``, schematic). A first
   repair reset the latch from the level of c instead of its edge. It sent 8 of 8 bits, but at
   slow c fell 31 ps after the next set pulse had begun, so the next launch survived only
   because its set pulse outlasted c. The repair kept is a clear NAND3 of the clock edge pulse
   and the inverted registered enable on the latch's reset side. It sends 8 of 8 bits from every
   start at tt, slow, fast and the slow_hot crossing. On the pulsegen bench the worst null
   became 31.42, 28.12 and 27.79 dB at tt, slow and fast (31.49, 28.47 and 27.85 before) and the
   worst window net area 2.06, 3.08 and 1.67 % (2.00, 3.47 and 1.64 %). The clear gate toggles on
   every idle clock edge, which adds 14 uA to the generator's idle current.

Calibration ran the wrong way
   The first whole-transmitter run calibrated to code 0 and left -24 dB of residual against
   -45.9 dB at mid-code. The hold difference was positive at every code because the sampler's
   sense was inverted against the SAR's. The sign detector's inputs were swapped at anp_tx
   (see above), and the next run calibrated to code 17 with -53.9 dB.

First burst short of a bit
   The first tx deck sent its data one clock early and its burst held only 7 bits. The wake rule
   sends the first bit on the fourth rising edge after tx_en is seen, so the data pattern and
   the fall of tx_en were moved one period later.

Flow router stalled on the clock pin
   The first flow run spent 441 s of its 487 s in detailed routing, iterating on one Metal3
   spacing error between the clk pin and VDD at the left edge. The pin sat on the row of a
   Metal1 rail, which ends there in a via stack up to the ring. The pins are now kept on the top
   and bottom edges, and routing takes 35 s with no violation.

Bias start-up stuck part-way
   The first start-up device was gated from the weak sense node, and the loop settled at 12 uA
   with the start-up half on. A PMOS copy now flags a running loop and a PMOS start-up device
   pulls up the M2 gate while it is off.

Bias loop oscillated
   The Vgs/R loop oscillated near 20 MHz with three poles. The 6 pF gate capacitor fixed it.

VCO tank and kick
   A 1.5 nH tank ran at 7 GHz and hit its voltage limit. The tank is 0.8 nH per half with
   660 um of varactor. A kick through the tail gave a 7 ns wake. The separate kick device gives
   1.15 ns.

VCO pre-charge pulse width
   The pulse was first 84 ps with too weak a driver, then 420 ps, which drove the tail gate to
   vdd. Three inverters at L of 0.16 um and a proper driver give 205 ps at typical.

Wake on the transmitter's own load
   The wake bench first loaded the VCO with ideal sources at the quad's sources and sampler
   gates, held vtune at 0.6 V through 50 ohm and started with every bias settled. It now runs
   anp_txcore itself with the generator idle, the clock running, the trim at mid-code and the
   hold disconnected, so the VCO drives the extracted mixer, the sampler and the wire loads. The
   shared bias runs throughout, as it does after calibration, and the enable turns on the VCO's
   and the mixer's own mirrors together, as the logic's radio enable does. vtune is set through
   the tx bench's 1 kohm at 0.1 and 1.1 V in turn, and the row takes the slower end. At tt,
   slow and fast the LO settled within 1 dB 0.60, 2.35 and 1.40 ns after the enable at 0.1 V
   and 1.16, 1.95 and 0.20 ns at 1.1 V, with final amplitudes of 527, 460 and 559 mV and 817,
   768 and 797 mV (``signoff sim signoff/anknotchpulse.toml wake --corner tt,slow,fast``,
   extracted mixer and DAC, the rest schematic). The slow corner at the bottom of the range is
   the worst case, because the tank's loss is highest at the largest varactor capacitance. The
   planted fault vco_kick_unwired still fails the row, at 7.50, 7.91 and 7.55 ns.

Comparator first input pair
   A 20 um/5 um pair did not resolve within 4 ns, and its internal nodes jumped about 1 V above
   vddd at each edge. A wide, short pair and faster latch devices fixed it.

Comparator offset first 1.63 mV
   A 5 mV source in series with each gate showed that 0.39 of the NMOS latch's mismatch reached
   the input. The narrow tail and the latch sizes brought the whole offset bench to 0.758 mV
   sigma over 30 samples.

Comparator compared away from its bias point
   In 2 of the first 7 mismatch samples the SAR's code was one LSB from the sweep's best, which
   cost 14 and 25 dB of f_LO tone. In sample 2 the comparator took the wrong side with -2.1 mV at
   its input at the first comparison, with the hold common mode still near 0.75 V. The hold
   divider (anp_holdbias) fixed that sample. Samples 1 and 9 remain (see the calibration in mismatch).

ngspice comparisons in control blocks
   In a ``let`` line, ngspice takes ``>`` as an output redirection, so a comparison silently wrote
   a file instead. Every comparison in a control block uses ``gt``.

d_cosim library name
   ``ngspice vlnggen`` names its library after the first argument ending in ``.v``, so with
   SystemVerilog sources it wrote ``.so``. The Makefile renames it to anp_cal.so.

LO frequency depended on the time step
   The first channel search read 5.300 GHz where the transmitter run then measured 5.316 GHz at
   the same vtune. The LO's simulated frequency depends on the integration step: a run of the
   core alone at a 4 ps maximum step gave 5.295 GHz, at 2 ps 5.3155 GHz and at 1 ps 5.321 GHz.
   The transmitter run takes about 1.96 ps steps while the LO runs, because of the logic's
   events, while the search deck with no logic took 3.8 ps. The search now holds its step to 2 ps,
   and the next run measured 5.301 GHz in the burst against 5.3012 GHz in the search (tt). The
   converged frequency at that vtune is about 5.322 GHz, so every frequency in these notes is the
   one simulated at a 2 ps step.

Operating point failed at slow
   With the larger trim DAC the whole transmitter's operating point failed at slow at vtune 0.49 V
   (gmin and source stepping and the transient operating point all failed). The operating point
   is now found at a fixed vtune_start for each corner, from which vtune steps to its searched
   value at 0.15 ns, and every node has a 1 Gohm shunt (see above).

Bias loop phase margin
   The first loop gain run of anp_bias gave 35 degrees of phase margin at tt, which matches the
   two damped cycles seen after a supply step. See the series zero above.

Generator locked to the clock, attempt 1
   A delay-locked loop set the delay cells' starving current: a replica line of four anp_delay
   cells launched for two periods of every four by a Johnson counter, a detector that drives
   up while the reference edge one period later leads the replica and down otherwise, and a
   charge pump of 40 uA onto 0.25 pF. The detector cannot pair the launching edge, and a replica
   edge later than two periods only drives the loop faster, so it cannot lock to two periods.
   The push and pull gates were driven through inverters starved from the loop's current, and a
   96 fF capacitor with about 650 ohm of rppd added a second output pole. On the schematic the
   LF peak was 550.5 MHz at tt, the loop locked 0.12 to 0.16 us after the supply ramp at tt and
   slow, and the whole transmitter at tt sent 8 of 8 bits with a null of 23.86 dB (against
   30.4 dB with the present generator). The attempt was not taken into the design, because its
   sidelobe was 19.5 dB at tt and 18.1 dB at fast against 25 dB, its loop settled into a 95 ps
   limit cycle at fast, and the pulsegen bench's operating point failed at slow. Raising the
   pull current by 1.2 or 1.4 times, which the narrower lobes' area needs, left the OTA loop
   with no unity-gain crossing at slow. Two fixed output poles alone reached 21.7 to 23.5 dB of
   sidelobe with tails of 4.5 to 7.4 % into the next window.

Generator lobe shape needed for the sidelobe row
   A numerical model of the pulsegen post (the same 2 ns window centred on the pulse, the same
   spectrum and the same sidelobe figure) gives, for a doublet of two equal lobes: rectangular
   lobes reach 16 to 22 dB with one or two output poles before the tail into the next window
   exceeds 5 %; trapezoidal lobes reach 26 to 29 dB only once each ramp lasts a third of the lobe
   or more; and a rectangular doublet whose steps are ramps of 0.4 to 0.5 ns, with lobes 0.55 to
   0.6 ns apart and an 80 ps output pole, reaches 27 to 33 dB with its peak at 525 to 585 MHz and
   under 1 % of its peak left at the next window. The lobes must therefore be about 0.6 ns apart
   at every corner, which a loop has to hold, and the output current must ramp over most of a
   lobe, not only its gate.

Generator locked to the clock, attempt 2
   Neither attempt 2 nor attempt 3 was taken into the design, so their cells and benches (anp_dll,
   the reworked anp_shaper and the dll bench) are not in the tree. The delay-locked loop (anp_dll) divides the clock by two, so q launches a replica line of two
   anp_delay cells at code 10 for one period of every two. Its pump takes 1.5 units (of the
   ib_dly2 reference) up while q is low and 4 units (of ib_dly1) down while both the replica
   output and q are high, onto about 1 pF. The replica output is then high for 3/8 of the 2 ns
   half-frame, whatever the corner, so each cell delays by about 0.62 ns. The detector is a
   linear, time-averaged one with a single equilibrium: a replica that never rises only drives
   the delay shorter, so it cannot lock to a harmonic, and it has no bang-bang limit cycle.
   The control voltage sets the current of a degenerated NMOS, mirrored into the four cells. The
   shaper's six steering gates (push and pull to lf_p, lf_n and the dump) are ramped at the same
   slope both ways between clamps (a source of one unit and a switched sink of two units of
   45 uA into about 30 fF, or the mirror image), and the steering devices are narrow (6 um and
   3 um) so that the current follows the ramp instead of switching at its middle. On the
   schematic (pulsegen bench, burst from 182 ns after the loop has locked from its operating
   point, build/sim_pg2_*) the lobes were 0.64, 0.63 and 0.60 ns apart at tt, slow and fast.
   At tt the LF peak was 570 MHz, the null 29.24 dB, the worst net area 2.99 % and the sidelobe
   21.77 dB; at fast the peak was 582 MHz, the null 29.13 dB and the sidelobe 17.01 dB. At slow
   the post gave no figure: the pulse's energy centre lies 1.49 ns after its launch (1.22 ns
   at tt, 1.00 ns at fast), so the post's window search, which starts 0.6 ns after the launch,
   settled on the boundary between two pulses for every pulse after the first. The waveform at
   slow is a clean doublet of 0.17 V lobes. The loop's own bench (dll, build/sim_dll_*: the
   supply ramped from 10 to 60 ns with the clock running and the generator idle) locked 0.074,
   0.053 and 0.066 us after 90 % supply at tt, slow and fast, with the two-cell replica delay
   settled at 1.231, 1.155 and 1.144 ns and no frame-to-frame movement over the last 20 frames
   (printed as about 1e-10 ps, which that run could not judge as ps, and the run was not
   repeated). The generator's supply current rose from 0.33 to
   0.92 mA idle and from 0.94 to 1.44 mA in the burst. Not taken in: the sidelobe misses at tt
   and fast because the gate ramps are set by fixed currents into MOS gate capacitance, so they
   are about 0.4 ns at tt and shorter at fast while the lobes stay locked, and the pulse comes
   late at slow because those ramps are slower there.

Generator locked to the clock, attempt 3
   Two changes were tried on attempt 2, whose loop stays as it was. First, the ramp drivers took
   their current from a fifth output of the loop (four times a delay cell's current, into a
   diode of the shaper), so that the ramps would track the locked lobes. Run by hand on the
   pulsegen deck with the same cells, this made the ramps faster, not steadier: 579 MHz and
   19.91 dB at tt, 590 MHz and 16.86 dB at fast, and at slow the same window failure as
   attempt 2. It was dropped. Second, the six gate capacitors grew from 3.5 um to 5 um square
   (about 19 to 39 fF), so that each ramp lasts most of a lobe. On the schematic (pulsegen
   bench, build/sim_pg3_*) tt met every generator row: LF peak 545.5 MHz, sidelobe
   28.77 dB, null 25.50 dB and 8 of 8 bits, but the worst net area rose to 6.90 % and the tail
   at the next window to 2.37 %. At fast the sidelobe was 19.08 dB (peak 555 MHz, null
   29.63 dB, net area 2.18 %), and at slow the post again gave no figure (pulse centre
   1.54 ns after the launch). Re-centred by hand on the first pulse's own centre, the slow
   burst gave 22.83 dB, a 15.20 dB null and 27.2 % net area, so the late window is not the only
   fault there. The OTA loop (ota_loop bench, build/sim_ota3_*) kept 122.1 and 86.6 degrees at
   tt and fast, but at slow its loop gain no longer crossed 0 dB; the present design's loop has
   only 2.84 dB of DC gain there (134.6 degrees), so the narrower steering devices, which change
   the idle load on the hold node, were enough to lose it. Not taken in: the gate ramps still
   come from fixed currents into MOS capacitance between threshold-set clamps, so their length
   follows the corner (sidelobe 28.8 dB at tt, 19.1 dB at fast) while the loop holds the lobe
   spacing; the slower ramps add latency and cost balance; and the OTA loop fails at slow. The
   shaping stage needs ramps whose length is set by the locked lobe (for example a fixed
   fraction of the delay cells' own ramps) and whose swing does not depend on thresholds, and
   the hold OTA needs more loop gain before any change to its load.

Residual LO measurement
   The specification defines the residual LO as its peak amplitude at the load with the
   generator idle, relative to the pulse's peak amplitude. The tx bench therefore takes the
   residual (residual_lo_db), the mismatch samples' residual and the mid-code figure
   (residual_precal_db) as the largest excursion of the load voltage from its mean over the
   idle window, over the largest excursion of the burst. An earlier tree reported the
   feed-through tone at f_LO instead, which read 3 to 6 dB lower than the peak in mismatch and
   at fast, because the idle waveform also carries a 2f_LO tone from the quad. That tone does
   not fill the null and no trim code reaches it, but it is part of the residual as defined.
   The tones at f_LO (residual_tone_db) and 2f_LO (residual_2lo_db) are printed beside the
   residual as diagnostics, each split into its parts in phase and in quadrature with the LO at
   the tank (residual_tone_i_mv, residual_tone_q_mv, and the same for 2f_LO against the LO's
   second harmonic). The mismatch sweep also picks its best code by the idle peak, and prints
   the tone's best code beside it.

Calibration in mismatch
-----------------------

``make mismatch-sweep`` runs, outside CI, one ngspice run for each of the 10 fixed-seed mismatch
samples at typical (seeds 1 to 10, as in the sign-off samples). In each run the SAR calibrates as
in the tx bench, then a bench selector holds the radio on from 67.9 ns and steps all 32 codes, 2 ns
each, with the generator idle and the sampler disconnected as after ready. The sweep therefore sees
the very devices, and mismatch, that calibrated. ``benches/post/mismatch_post.py`` takes the f_LO
tone at the load in the last 0.8 ns of each code and fits a straight phasor line through the
codes that have settled. The line's direction is the trim's axis, so it splits every residual into
an in-phase part, which the trim cancels at the line's zero, and a quadrature part, the floor that
no code reaches. Codes 0, 8, 16 and 24 (a change of three or more bits) still ring at the end of
their 2 ns, so they are taken from the line, except code 16, whose settled value is the
pre-calibration window. The sweep sends no pulse, so every level in dB is relative to 163.5 mV,
half the 327 mVpp burst swing of the tx bench at typical. One LSB moves the load by 2.2 to 2.6 mV
(-37 dB, so half an LSB is -43 dB) and the held difference by 2.8 to 3.3 mV.

The table below is the run before the hold common-mode fix, on the design of commit 42248db
(``signoff sim benches/mismatch_sweep.toml mismatch_sweep --corner tt --samples 10 -j 3``, stopped
after sample 7 to free the CPU for the fix's runs, and remeasured with the post-processing of this
tree). Samples 8 to 10 were not run before the fix. The SAR residual is the f_LO tone in the
check window, the best residual the sweep's least tone, and the last two columns are the check
window as the tx bench measures it (peak of the whole waveform) and its 2f_LO tone.

.. list-table::
   :header-rows: 1

   * - sample
     - SAR code
     - SAR residual tone (dB)
     - best code
     - best residual (dB)
     - loss (dB)
     - mid-code tone (dB)
     - mid-code in-phase (mV)
     - mid-code quadrature (mV)
     - floor (mV)
     - in-phase zero (code)
     - SAR peak, tx measure (dB)
     - 2f_LO (dB)
   * - 1
     - 16
     - -38.3
     - 17
     - -52.2
     - 13.9
     - -38.1
     - -2.02
     - -0.15
     - -0.28
     - 16.86
     - -37.0
     - -54.3
   * - 2
     - 15
     - -35.8
     - 16
     - -60.7
     - 24.9
     - -60.7
     - -0.13
     - +0.08
     - -0.02
     - 16.03
     - -34.8
     - -49.3
   * - 3
     - 15
     - -50.6
     - 15
     - -50.6
     - -0.0
     - -34.6
     - +3.04
     - +0.14
     - +0.06
     - 14.74
     - -37.3
     - -43.8
   * - 4
     - 15
     - -48.1
     - 15
     - -48.0
     - -0.1
     - -40.0
     - +1.64
     - +0.07
     - +0.00
     - 15.22
     - -47.8
     - -60.7
   * - 5
     - 16
     - -43.8
     - 16
     - -44.3
     - 0.5
     - -44.3
     - +1.00
     - +0.06
     - -0.03
     - 15.57
     - -40.6
     - -51.7
   * - 6
     - 16
     - -47.5
     - 16
     - -46.8
     - -0.6
     - -46.8
     - -0.74
     - -0.05
     - -0.14
     - 16.27
     - -36.3
     - -43.4
   * - 7
     - 15
     - -46.4
     - 15
     - -46.2
     - -0.1
     - -41.4
     - +1.39
     - -0.19
     - -0.27
     - 15.29
     - -40.7
     - -51.4

Three things follow from it:

- No sample has a quadrature floor. The line's quadrature part is at most 0.28 mV (-55 dB), and
  the best codes reach -44 to -61 dB.
- The tx bench's residual figure is floored by LO harmonics, not by the LO. Its peak measure
  takes the whole idle waveform, which holds a differential 2f_LO tone of -43 to -61 dB
  (-84.5 dB without mismatch, cal_sweep at tt). A threshold mismatch in the quad shifts its switching instants, which makes
  2f_LO rather than f_LO, so this tone is most likely the quad's. With the right code, samples 3
  and 6 read -37.3 and -36.3 dB that way while their f_LO tone is -50.6 and -47.5 dB. No code
  reaches this part, and it does not fill the null at f_LO. It is the likely floor of the first
  cut's ten samples, which ended between -35.5 and -43.6 dB whatever their code (that run used
  the finer trim step and was not repeated).
- Two of seven codes were one LSB off, which cost 14 and 25 dB of f_LO tone. In sample 2 the
  comparator decided "code too high" with -2.1 mV at its input at the first comparison, where the
  hold common mode was still 0.75 V (see the hold common mode above). In sample 1 it decided the
  same with -0.84 mV at the last comparison.

A fit of the five held differences of each sample to the sweep's line splits the detector's
error. The held difference is 1.41 to 1.47 times the in-phase tone at the load. It keeps 7 to 12 %
of the previous comparison's held difference, because the hold settles with about 3 ns against
the 6 ns before the comparator fires. The hold's own offset is -0.25 to +0.16 mV, under 0.1 LSB,
so the sampler adds no systematic offset. What remains is the comparator.

With the hold common mode at 0.6 V (anp_holdbias) the same ten samples give the table below.
Samples 1 to 7 ran the calibration alone with the fix and are compared with the sweep of the run
above. Their pre-calibration phasor at mid-code agrees with that run's within 0.2 uV (the residuals differ by millivolts from sample to sample), which shows
that the added resistors, placed after every other device, leave the mismatch of the rest
unchanged. Samples 8 to 10 ran calibration and sweep in one run with the fix.

.. list-table::
   :header-rows: 1

   * - sample
     - SAR code
     - SAR residual tone (dB)
     - best code
     - best residual (dB)
     - loss (dB)
     - in-phase zero (code)
     - SAR peak, tx measure (dB)
     - run
   * - 1
     - 16
     - -38.4
     - 17
     - -52.2
     - 13.8
     - 16.86
     - -38.1
     - calibration only, sweep of the run before
   * - 2
     - 16
     - -63.3
     - 16
     - -60.7
     - -2.7
     - 16.03
     - -46.6
     - calibration only, sweep of the run before
   * - 3
     - 15
     - -50.3
     - 15
     - -50.6
     - 0.3
     - 14.74
     - -38.2
     - calibration only, sweep of the run before
   * - 4
     - 15
     - -48.3
     - 15
     - -48.0
     - -0.3
     - 15.22
     - -48.0
     - calibration only, sweep of the run before
   * - 5
     - 16
     - -43.9
     - 16
     - -44.3
     - 0.4
     - 15.57
     - -41.5
     - calibration only, sweep of the run before
   * - 6
     - 16
     - -47.4
     - 16
     - -46.8
     - -0.5
     - 16.27
     - -37.4
     - calibration only, sweep of the run before
   * - 7
     - 15
     - -46.3
     - 15
     - -46.2
     - -0.1
     - 15.29
     - -41.6
     - calibration only, sweep of the run before
   * - 8
     - 16
     - -53.3
     - 16
     - -51.6
     - -1.7
     - 16.06
     - -43.0
     - calibration and sweep in one run
   * - 9
     - 13
     - -39.7
     - 14
     - -47.2
     - 7.6
     - 13.65
     - -38.7
     - calibration and sweep in one run
   * - 10
     - 14
     - -47.1
     - 14
     - -47.3
     - 0.3
     - 13.67
     - -40.3
     - calibration and sweep in one run

Samples 1 and 9 still end one LSB from their best code (16 against 17, and 13 against 14), 13.8
and 7.6 dB above the best tone, at -38.4 and -39.7 dB, within the specification's -30 dB. Both
are the comparator's own offset against a zero close to a rounding boundary. In sample 1 the zero
at 16.86 lies 0.36 LSB (about 1.1 mV at the hold) from the boundary. At the last comparison (code
17 less the half-unit) the held difference was -0.89 mV, of which about +0.4 mV is the memory of
the previous comparison, and the comparator still decided "too high". In sample 9 the zero at
13.65 lies 0.15 LSB from the boundary, the held difference at code 14 less the half-unit was
-0.59 mV, and the comparator again decided "too high". Its offset in the transmitter therefore
exceeds 0.9 and 0.6 mV in these two samples, against 0.76 mV sigma on the offset bench, which is
0.25 LSB of hold. Where the SAR's code is the best code, its check window and the sweep's window
differ by up to 2.7 dB at tones of 0.1 to 0.4 mV, which is the measurement's own scatter. A
residual within 1 dB of the best needs the detector within about 0.03 LSB (0.1 mV at the hold)
of the true zero whenever the zero lies near a rounding boundary, well under the comparator's
offset. That needs the comparator's offset cancelled (an offset trim, or a second SAR pass with
the comparator's inputs swapped) and the hold's memory removed (a longer comparison step or an
equalizing switch across the hold before each step). Neither was built here.

The trim range covers the residual with a wide margin. The in-phase zero lies between codes
13.65 and 16.86 in every sample, within 2.4 LSB of mid-code, and the largest residual before
calibration is 5.71 mV in phase, while the 32 codes span about plus or minus 34 to 40 mV at the
load (code 0 to code 31 moves the load by 68 to 80 mV). In current, the residual needs at most
about 112 uA of tail imbalance against 744 uA of range.

The null depth of the mismatch samples was not measured again: the tx bench with ``--samples 10``
takes about 10 tx runs of CPU, which did not fit beside the sweeps. The first cut's worst was
22.7 dB.

Sign detector
-------------

The sampler couples rf_p and rf_n through 1.2 pF into sampling nodes biased at 0.42 vdd (0.5 V
at typical) by rppd dividers of 69 and 50 kohm. Four 4 um NMOS commutating switches, whose gates are
the LO tank nodes as in the quad, demodulate the residual LO onto the drain nodes d_p and d_n.
64 um NMOS switches connect the drain nodes to the 2.05 pF hold capacitors while hold_en is high,
and a 64 um NMOS equaliser shorts the two hold capacitors while it is low. anp_holdbias holds
the hold common mode at the same 0.42 vdd. The StrongARM compares the hold difference on cmp_clk
and its set-reset latch keeps cmp between comparisons.

Sequence
~~~~~~~~

anp_cal keeps its ports and its SAR. Every SAR step is four clk cycles of 2 ns (8 ns):

.. list-table::
   :header-rows: 1

   * - Cycle of the step
     - hold_en, step 1
     - hold_en, steps 2 to 5
     - cmp_clk
     - half
   * - 1
     - high
     - low (hold equalised)
     - low
     - high
   * - 2 and 3
     - high
     - high
     - low
     - high
   * - 4
     - high
     - high
     - high
     - high

hold_en comes from its own flop (connect), loaded with the decode of the next state like every
other output. The hold is equalised through the settling and pre-calibration periods, so step 1
needs no equalising cycle, and hold_en still rises at the start of step 1 and falls at the end
of step 5. The calibration windows that the tx and mismatch measurements take from those two
edges therefore stay where they were. After ready hold_en is low, so the hold capacitors are
disconnected from the sampler and shorted to each other. cmp is taken on the clk edge that ends
the fourth cycle, so the comparator must decide within 2 ns.

Figures
~~~~~~~

From the schematic, ``signoff sim signoff/anknotchpulse.toml detector offset --corner C
--samples 0`` for each corner. The detector bench drives two steps as anp_cal drives steps 2
to 5, with a 5 mV tone at the primary in the first step only, and an LO of 0.294 V per side at
every corner (the smallest of the three corners' VCO amplitudes in the model bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Gain, hold over primary, 4 ns after the hold connects
     - 0.584
     - 0.554
     - 0.426
   * - Memory at the next step (%)
     - 0.0035
     - 3.82
     - 0.0002
   * - Hold response to a quadrature tone over the in-phase one
     - -0.009
     - -0.006
     - -0.054
   * - Comparator offset, nominal devices (mV)
     - -0.018
     - -0.017
     - +0.017

The offset bench feeds its ramp at 0.42 vdd, the sampling nodes' bias. With 30 mismatch samples
at tt its sigma is 0.914 mV (``signoff sim signoff/anknotchpulse.toml offset --corner tt
--samples 30``), against 0.76 mV before the repair and the specification's 1 mV. That run had
8 um commutating switches, which carry no current in the offset bench.

At slow and fast, 5 of 60 samples gave no value on the first run of the bench: in its fine pass
every decision had one sign, because the hold sat up to 0.8 mV below the ramp (kickback charge
left on it) and the fine ramp of plus and minus 0.625 mV was centred on the hold's flip value.
The fine ramp is now centred on the ramp value that flipped. With that bench, 30 samples give a
sigma of 0.584 mV at slow and 2.07 mV at fast (``signoff sim signoff/anknotchpulse.toml offset
--corner slow,fast --samples 30``), so the row comparator_offset_corners misses at fast. The
fast samples spread from -3.75 to +3.84 mV. The tt samples were not repeated with the corrected
bench. The design before the repair (commit 4605884, its own offset bench) gives 1.09 mV at
fast from -2.04 to +2.09 mV, so the offset at fast missed 1 mV before the repair, and the repair
(the wider tail or the 0.55 V input common mode at fast, not separated) roughly doubled it.
The tt row, rerun with the corrected bench on the merged tree, gives 0.925 mV.

Comparator offset at fast, first screening
   A 5 mV source in series with one gate of nominal devices at fast reaches the input as
   0.36 of it from the NMOS latch and 0.31 from the PMOS latch (0.22 and 0.09 at tt), and
   0.27 and 0.23 with an 8 um tail. With the kit's mismatch coefficients these shares predict
   about 0.82 mV of sigma at fast, against the 2.07 mV measured, so the latch's threshold
   mismatch does not explain the offset. Three fixed-seed samples at fast (3.84, 1.44 and
   -1.43 mV, ``signoff sim ... offset --corner fast --samples 3``) were rerun, as edited copies
   of the bench deck, with one size changed at a time: an 8 um tail gave 2.48, 1.01 and -1.05 mV,
   a PMOS latch of twice the area 3.74, 1.47 and -1.28 mV, an NMOS latch of twice the area 3.56,
   1.43 and -1.62 mV, and 4 um out-node precharge devices 2.81 and 1.04 mV. None was run at 30
   samples, at tt or slow, or through the detector bench, and none reaches 1 mV in the worst
   sample. The offset falls with less tail current and more load on the out nodes, which points
   at a large-signal effect at the clock edge, or at a memory of the hold's kickback in the
   bench's flip detection. Neither was tested. Note that switching one device's mismatch off in
   a sample deck appears to shift the random draws of the devices after it in the netlist, so
   such runs do not compare like with like. The schematic was not changed, and the row stays on
   the pending list.

The model bench (``signoff sim signoff/anknotchpulse.toml model --corner C --samples 0``, 4 um
switches) gives the figures below, beside those of the design before the repair in the model
section. Its detector run keeps hold_en high through both periods, so the hold is not equalised
there, and its memory at slow is mostly the comparator's kickback.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Detector gain, after (before)
     - 0.650 (0.686)
     - 0.656 (0.451)
     - 0.539 (0.606)
   * - Sensing angle in degrees, after (before)
     - -1.0 (-0.9)
     - -0.04 (3.9)
     - 3.0 (2.3)
   * - Hold memory in %, after (before)
     - 0.65 (0.54)
     - 9.0 (31.7)
     - 0.028 (0.005)
   * - Null error against the transistors (dB)
     - 2.17 (0.42)
     - 2.76 (2.45)
     - 0.37 (0.84)

The null error at tt rose to 2.17 dB, within the 3 dB of the specification. The model run of
the design before the repair was not repeated on this tree, so how much of that rise is the
sampler's changed load has not been separated.

In the whole transmitter (tx bench, schematic with the extracted mixer and trim DAC), the
repaired detector calibrates to the same codes as the design before it:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - slow before
     - slow after
   * - cal_code
     - 15
     - 15
     - 16
     - 16
   * - residual_lo_db (f_LO tone, dB)
     - -45.44
     - -45.40
     - -45.39
     - -45.41
   * - residual_peak_db (idle peak, dB)
     - -40.64
     - -40.08
     - -42.49
     - -42.55
   * - residual_precal_db (dB)
     - -41.37
     - -41.53
     - -45.06
     - -45.10
   * - Null depth (dB)
     - 28.24
     - 27.81
     - 23.87
     - 24.40
   * - Swing (mVpp)
     - 340.9
     - 339.7
     - 378.7
     - 379.0

The runs are ``signoff sim signoff/anknotchpulse.toml tx --corner C --samples 0``, on this tree
and on commit 4605884 for the columns before. The vtune search placed the LO at 0.683 and 0.694 V
at tt, which moves the swing by about as much as the difference between the two.

What remains of the memory at slow does not come from the hold. It has the sign of the previous
step's input whatever the comparator decided, so it is not kickback, and it decays with the
sampling nodes' 35 ns time constant (29 kohm and 1.2 pF). The fast corner loses gain because both
commutating phases conduct near the LO crossing, where their gates sit at vdd and their sources
at 0.55 V. That overlap also shorts the primary through the sampling nodes at every crossing, even
with the hold disconnected, so it loads the burst. With 8 um switches the tx bench's swing fell
from 340.9 to 322.5 mVpp at tt and from 378.7 to 356 mVpp at slow against the design before the
repair. With 4 um switches the sampler draws less current from a 100 mV tone at the primary than
before the repair at every corner (0.193, 0.125 and 0.274 mA against 0.223, 0.132 and 0.330 mA
at tt, slow and fast, a transient run of the sampler alone with the hold disconnected), and its
LO gates draw about 40 % less.

Design failures
~~~~~~~~~~~~~~~

Hold memory at slow
   The hold kept 31.7 % of a step at the next comparison at slow, with a gain of 0.45 (model
   bench). The cause was the hold switches, not the LO-driven switches: an operating-point run of
   the switches alone at slow gave 2.05 kohm for the 32/64 um transmission gate at vdd/2 against
   147 ohm at tt, and 282 ohm for a commutating switch at the LO peak. Widening the commutating
   switches twofold raised the gain at slow by 0.01 only. The sampling nodes and the hold now sit
   at 0.42 vdd, where the 64 um NMOS hold switch alone has 215 ohm at slow (57 ohm at tt), and the
   equaliser clears the hold in the first cycle of steps 2 to 5. Sampling nodes at vdd/3 gave more drive still, but both
   commutating phases then conduct over much of the cycle and the gain fell to 0.30 at fast.

Comparator decision time at slow
   With 1 mV at its input the StrongARM took 2.0 ns to decide at slow at 0.54 V input common
   mode, and 2.2 ns at 0.43 V, which is longer than the 2 ns cycle in which anp_cal reads cmp
   (a run of the latch alone with 3 pF of hold through 50 ohm). The SR latch then held the
   previous step's decision. The tail was widened from 4 to 16 um, which gives 1.6 ns at slow and
   1.25 ns at tt. The detector bench's sign_ok row reads cmp 1.9 ns after the edge. The offset
   sigma at tt rose from 0.76 to 0.914 mV in the same change, which also moved the input common
   mode to 0.42 vdd, and the two causes were not separated.

Offset cancellation
   No cancellation of the comparator's own offset was built. A second decision with the inputs
   swapped needs a swap of the comparator's inputs from the logic, which is a new port of anp_cal
   and anp_signdet, and a binary decision pair gives no average, so the SAR would have to run
   twice and average its codes. A 0.76 mV offset sigma is 0.26 LSB of hold at tt and
   0.41 LSB at fast, from the gains above and the model bench's LSB at the primary.

Calibration in mismatch after the repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch-sweep`` on this tree (``signoff sim benches/mismatch_sweep.toml mismatch_sweep
--corner tt --samples 10 -j 3``, schematic with the extracted mixer and trim DAC, about 10 minutes
of wall time per sample here) gives the table below from ``benches/post/sweep_table.py``. Every
residual is the peak of the idle waveform at the load over the 163.5 mV pulse peak of the tx
bench at typical. The mid-code and SAR residuals are the pre-calibration and check windows, and
the best code is the settled code with the least peak over the last 0.8 ns of its 2 ns. The
changed sampler changes the devices' mismatch draws, so these ten samples are not the ten of the
earlier table (their zeros lie between codes 13.10 and 16.57).

.. list-table::
   :header-rows: 1

   * - sample
     - mid-code residual (dB)
     - SAR code
     - SAR residual (dB)
     - best code
     - best residual (dB)
     - SAR over best (dB)
     - sweep at SAR code (dB)
     - result
   * - 1
     - -34.4
     - 15
     - -45.5
     - 15
     - -45.2
     - -0.2
     - -45.2
     - hit
   * - 2
     - -42.6
     - 16
     - -42.7
     - 16
     - -42.6
     - -0.1
     - -42.6
     - hit
   * - 3
     - -33.5
     - 16
     - -33.5
     - 15
     - -41.2
     - +7.8
     - -33.5
     - miss
   * - 4
     - -31.6
     - 14
     - -39.4
     - 14
     - -39.0
     - -0.4
     - -39.0
     - hit
   * - 5
     - -34.5
     - 15
     - -48.6
     - 15
     - -48.4
     - -0.2
     - -48.4
     - hit
   * - 6
     - -38.3
     - 16
     - -39.2
     - 17
     - -42.3
     - +3.1
     - -38.3
     - miss
   * - 7
     - -37.0
     - 15
     - -45.0
     - 15
     - -44.8
     - -0.2
     - -44.8
     - hit
   * - 8
     - -28.4
     - 14
     - -40.7
     - 14
     - -40.4
     - -0.3
     - -40.4
     - hit
   * - 9
     - -26.7
     - 13
     - -42.1
     - 13
     - -41.5
     - -0.5
     - -41.5
     - hit
   * - 10
     - -38.9
     - 16
     - -39.5
     - 16
     - -38.9
     - -0.6
     - -38.9
     - hit

Eight samples end on the sweep's best code. The two misses are the comparator's own offset.
In sample 3 the first comparison, at code 15.5 against a zero at 14.42, had +2.10 mV on the
hold and decided "too low", so the code ended at 16 and the residual at -33.5 dB, 7.8 dB over
the best. In sample 6 the zero at 16.57 lies 0.07 LSB from the rounding boundary, and the last
comparison decided "too high" with -0.45 mV on the hold. The hold's own zero, from a fit of the
five held differences, lies within -0.21 and +0.43 LSB of the load's in-phase zero in every
sample, and the hold is equalised before every step, so what is left is the comparator. A
residual within 1 dB of the best in every sample needs that offset cancelled.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges, outside
CI, by ``make crossings`` (benches/review/crossings.toml, the drawn mixer and DAC extracted and
the rest schematic, nominal models). The corners are slow_hot (ss, 1.08 V, 85 C, wcs passives),
fast_low (ff, 1.08 V, 85 C, bcs passives), ss_bcs (ss MOS with bcs passives, 1.2 V, 27 C) and
ff_wcs (ff MOS with wcs passives, 1.2 V, 27 C). Every block works at every crossing, and every
block row that is met at tt, slow and fast is met there too. The generator's peak and sidelobe
miss there as they do at the corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_low
     - ss_bcs
     - ff_wcs
   * - Bias reference current (uA)
     - 19.1
     - 18.2
     - 25.9
     - 15.8
   * - Bias start-up (us)
     - 0.049
     - 0.058
     - 0.038
     - 0.049
   * - Bias loop phase margin (degrees)
     - 77.1
     - 76.6
     - 75.8
     - 64.8
   * - OTA phase margin (degrees)
     - 166.9
     - 109.0
     - 136.0
     - 101.1
   * - Generator null, lf times an ideal LO (dB)
     - 28.2
     - 30.5
     - 30.2
     - 28.8
   * - Generator bits, LF peak (MHz), sidelobe (dB)
     - 8, 590, 15.3
     - 8, 771, 14.7
     - 8, 781, 15.7
     - 8, 641, 14.4
   * - Generator bits from every stored latch state (startup)
     - 8
     - 8
     - 8
     - 8
   * - Window net area (%)
     - 3.33
     - 1.04
     - 2.22
     - 2.38
   * - Trim DAC step (uA), DNL (LSB)
     - 79.7, 0.003
     - 80.2, 0.001
     - 107.4, 0.003
     - 70.1, 0.000
   * - VCO range (GHz)
     - 4.87 to 5.94
     - 4.67 to 5.70
     - 4.83 to 5.86
     - 4.63 to 5.67
   * - Wake (ns)
     - 2.99
     - 1.17
     - 1.71
     - 1.42
   * - Comparator, nominal offset (mV)
     - -0.005
     - -0.002
     - 0.000
     - -0.013

The trim step follows the reference current, which follows the rppd sheet resistance, so it
spans 70.1 to 107.4 uA over the passive crossings, while the pulse amplitude, set by the same
reference and rppd loads, moves with it. The OTA's loop gain at low frequency falls to 0.2 dB at
slow_hot, against 9.1 dB at tt (ota_loop bench), which has not been followed further. The offset
bench ran its nominal sample only, so it shows the comparator working, not its mismatch.

The tx bench ran once at each crossing of passives against transistors at both ends of the
supply and temperature ranges (``signoff sim benches/review/crossings.toml tx --corner NAME``,
extracted mixer and DAC, the rest schematic, nominal models, the LO placed on 5.300 GHz by the
bench's own search). Every row holds at every one of them. The swing is smallest with fast
transistors and worst-case passives at 85 C and 1.08 V, where the shared reference is lowest.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bits
     - Null (dB)
     - Residual (dB)
     - Residual before calibration (dB)
     - Swing (mVpp)
     - Power (mW)
     - Code
   * - ss, bcs, 1.08 V, -20 C
     - 8
     - 24.11
     - -54.51
     - -45.79
     - 538.2
     - 6.831
     - 15
   * - ss, bcs, 1.08 V, 85 C
     - 8
     - 26.10
     - -54.34
     - -46.94
     - 460.9
     - 6.823
     - 15
   * - ss, bcs, 1.32 V, -20 C
     - 8
     - 25.72
     - -49.38
     - -41.59
     - 643.4
     - 11.75
     - 15
   * - ss, bcs, 1.32 V, 85 C
     - 8
     - 27.75
     - -49.48
     - -41.50
     - 545.4
     - 11.62
     - 15
   * - ff, wcs, 1.08 V, -20 C
     - 8
     - 27.98
     - -49.81
     - -41.56
     - 362.5
     - 6.268
     - 15
   * - ff, wcs, 1.08 V, 85 C
     - 8
     - 29.23
     - -50.21
     - -41.73
     - 269.7
     - 5.847
     - 15
   * - ff, wcs, 1.32 V, -20 C
     - 8
     - 29.16
     - -47.39
     - -39.64
     - 448.6
     - 10.28
     - 15
   * - ff, wcs, 1.32 V, 85 C
     - 8
     - 27.97
     - -48.69
     - -40.27
     - 319.3
     - 9.162
     - 15

Real-number model
-----------------

The model (model/anp_tx_model.sv) follows the transmitter from the generator's lf to the 100 ohm
load. The feed-through, trim and sign detector are model/anp_signdet_model.sv, and the SAR is
rtl/anp_cal.sv itself. Both run in Verilator (Icarus also compiles them, for the tests). The
model bench ``benches/model.tcl`` (``signoff sim signoff/anknotchpulse.toml model``) makes every
parameter from block runs at its own corner, calibrates with the model, and then runs the
transistors once at the model's code. It reads nothing from another bench and keeps no cache.

The model's equations, with each parameter's block run:

.. list-table::
   :header-rows: 1

   * - Block
     - Equation in the model
     - Parameters and the block run that gives them
   * - Generator
     - lf(t) is the sum over launches of the lf table of the launch's bit, read from its clock's
       falling edge. Edge b's jitter moves each second lobe by a seeded normal draw
     - One isolated pulse of each bit, 5 ps samples over 3.6 ns, from the generator and shared
       bias loaded by the mixer and output network (generator.sp). Jitter from noise.sp
   * - VCO
     - vlo = A w(t) cos(phi), with dphi/dt = 2 pi f(vtune), f piecewise linear through the tuning
       points, and w(t) = 1 - exp(-(t - t_en - t_d)/tau) after enable
     - f at three vtune points around the corner's expected value, A, t_d and tau from the
       first point (tuning.sp: VCO, tank, bias, mixer, DAC, detector and output network). A
       point is added by extrapolation where 5.300 GHz lies outside the three
   * - Mixer
     - Current into the primary i = w(t) Re{[F + (code - 16) D + c1 lf + c2 lf^2 + c3 lf^3]
       exp(j phi)}
     - F and D from codes 16, 20 and 12 with lf at the generator's idle level, c1 to c3 from lf
       of +0.3, -0.3 and +0.1 V, all as tones at the primary relative to the LO's phase, divided
       by the primary impedance at f_LO (mixer.sp at the channel's vtune)
   * - Output network
     - The bench's autotransformer per side in four states (the two section currents, the
       antenna and primary voltages), 1.45 nH sections with k 0.843 and a Q of 10, 50 ohm and
       150 fF per side at the antenna, and the primary's capacitance and conductance, integrated
       by the trapezoidal rule at 1 ps (2 ps for the long train)
     - Primary capacitance and conductance fitted to an AC run from 3 to 8 GHz with the mixer
       idle and the detector connected (network.sp)
   * - Detector
     - The hold gets gain times the residual projected on the sensing axis, plus offset, seeded
       noise and memory times the previous held value, and cmp is its sign at cmp_clk
     - Gain, sensing angle against the trim axis and offset from tones of 5 mV in phase and in
       quadrature at the primary, read just before the comparator fires 6 ns into the step.
       Memory from the held value at the next comparison, with the tone stopped at the step's end
       (detector.sp, the comparator clocked as in a SAR step). Noise from noise.sp

The trim axis is the direction of D, so ft_i and ft_q of the detector model are F on that axis
and across it, and the LSB is the magnitude of D.

Agreement with the transistors
   The transistor run (check.sp) holds the generator, VCO, mixer, DAC, detector and output
   network as in the tx bench, with the code forced to the model's calibrated code, vtune from
   the tuning points and the detector idle as after ready. The LO wakes from 0.5 ns, the
   residual is taken with the generator idle from 3.5 to 5.8 ns, and bits 1 0 1 1 are launched
   at 6, 8, 10 and 12 ns. The model runs the same pattern. Both are measured with the tx bench's
   single-period spectrum (benches/post/txmeasure.py), and the worst of the four pulses is
   compared. At tt (``signoff sim signoff/anknotchpulse.toml model --corner tt --samples 0``,
   mixer and DAC extracted, the rest schematic):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Transistors
        - Model
      * - Null depth, worst of 4 pulses (dB)
        - 28.15
        - 28.91
      * - Null depth of pulses 1 to 4 (dB)
        - 30.60, 30.86, 30.95, 28.15
        - 30.05, 30.09, 28.91, 29.34
      * - Residual LO with the generator idle, code 15 (dB)
        - -44.9
        - -47.4
      * - Swing at the load (mVpp)
        - 340.6
        - 348.1
      * - f_LO (GHz)
        - 5.297
        - 5.300

   The model's null is 0.76 dB from the transistors' (model.null_error_db, at most 3 dB).
   Pulse by pulse the two differ by 0.6 to 2.0 dB at tt. The same comparison gives 2.78 dB at
   slow and 0.28 dB at fast on the worst pulse, but up to 3.7 dB (slow, pulse 1) and 3.6 dB
   (fast, pulse 3) on single pulses, so the model's pulse-to-pulse detail is weaker than its
   worst-case figure. The row judges tt alone.
   The tuning points are joined by straight lines, and the mixer run at the vtune found
   that way measured 5.2965 GHz, so the transistor run's LO is 3.5 MHz below channel 60.

Tone at f_LO in a long train
   After 100 ns with the generator idle, the model sends 1024 pulses at 500 Mpulse/s at the
   calibrated code. The bits are the first window of the PRBS-15 sequence (fixed seed) that holds
   512 ones and 512 zeros, so the part of each pulse that changes sign with the bit cancels at
   f_LO. What is left is the idle residual and the part of each pulse that does not change sign
   with the bit, which is the mean of the two bits' lf tables and the square term of the
   conversion. The SAR calibrates with the generator idle and never sees the second part.
   benches/post/model_post.py takes each part as a tone at the LO's own frequency and phase, over
   whole LO cycles of the idle stretch and of the 1024 bit periods, and divides its amplitude by
   the train's peak at the load. model.lo_line_db is the tone of the train, and the bit-independent
   part is the train's tone less the idle one, as phasors:

   .. list-table::
      :header-rows: 1

      * - Tone at f_LO over the pulse peak (dB)
        - tt
        - slow
        - fast
      * - Train (model.lo_line_db)
        - -44.1
        - -64.4
        - -45.0
      * - Idle residual (model.lo_line_idle_db)
        - -47.4
        - -48.8
        - -45.9
      * - Bit-independent part (model.lo_line_common_db)
        - -54.0
        - -48.3
        - -63.8

   At slow the two parts are of equal size and nearly opposite, so the train's tone falls 16 dB
   under either. At tt they add. The plot (model_lo_tone.png in the run folder) shows the train's
   amplitude spectrum 20 MHz either side of f_LO, computed on the same samples as the tone, with
   the three values marked.

   The figure was first a Welch PSD line, the highest 2 MHz bin near f_LO over the PSD's peak,
   from 1024 PRBS bits with 523 ones. A line's level against a continuum depends on the
   resolution bandwidth, and the 22 more ones added part of the bits' own tone, so that figure
   (-16.2 dB at tt) measured neither the residual nor the tone. The tone is now measured as an
   amplitude on a bit-balanced sequence, with its two parts apart.

Calibration record
   The bench also calibrates 1000 times with the model's SAR, drawing for each calibration the
   feed-through on the trim axis, the feed-through across it and the comparator's offset. The
   draws take the model's own F and offset as their means, and their spreads come from eight
   mismatch samples that the bench runs at its own corner. Each sample is one ngspice run on the
   kit's mismatch section of the corner's MOS models (mos_tt_mismatch, mos_ss_mismatch or
   mos_ff_mismatch) with seeds 101 to 108. The mixer and DAC sample drives the LO from 50 ohm
   sources at the VCO's measured amplitude and gives the in-phase zero (code) and the quadrature
   (LSB) from codes 16 and 20. The detector sample ramps the sampling nodes from -6 to 6.5 mV by
   0.5 mV a comparison, as the offset bench's first pass does, and gives the comparator's offset
   at the hold. The
   record fails when a sample or a spread is missing, and the model refuses a record without
   all three spreads.

   .. list-table::
      :header-rows: 1

      * - Spread over 8 samples
        - tt
        - slow
        - fast
      * - In-phase zero, mean (code) and sigma (LSB)
        - 15.06, 1.007
        - 15.00, 1.545
        - 15.16, 0.911
      * - Quadrature sigma (LSB)
        - 0.097
        - 0.112
        - 0.115
      * - Comparator offset sigma at the hold (mV)
        - 1.06
        - 0.91
        - 1.61
      * - Record: share within -30 dB (%)
        - 100
        - 100
        - 100
      * - Record: median, 99th percentile and worst (dB)
        - -47.2, -36.9, -35.3
        - -46.7, -35.7, -30.5
        - -43.5, -32.4, -30.6
      * - Record: draws off the code nearest the zero (%)
        - 23.9
        - 46.9
        - 43.1

   The residual after calibration is taken at the load through the network's ratio at f_LO and
   set against the model's pulse peak. Every draw meets -30 dB, with 0.5 dB to spare at slow and
   0.6 dB at fast. Eight samples give each sigma to about 25 %, and the offset sigma at tt
   (1.06 mV) is above the offset bench's 0.757 mV from 30 samples. A first cut of the detector
   sample ramped over -4 to 4.5 mV only, which leaves 2.5 sigma at fast and would stop the bench
   on a sample outside it. With its 0.47 mV steps it gave 1.20, 0.86 and 1.71 mV, and one draw at
   fast ended at -29.1 dB. The spreads were first typed into the bench from a run at tt and
   reused at slow and fast, with the quadrature set to 0.05 LSB by hand.

Noise
   ngspice has no periodic noise analysis and its devices are silent in transient, so both
   noise terms are estimates from .noise at an operating point (noise.sp), without KLU. A lone
   rppd resistor on 1 pF gives 0.998 times the kT/C noise, so the kit's poly resistors make
   noise in .noise. The sampler and hold with one switch phase on give 62 uV rms at the hold,
   0.018 LSB of held difference at tt. This enters the detector model as its noise. The
   StrongARM's own noise during its decision is not in this estimate. The delay cell, held at
   its switching point by its input, has 0.72 mV rms at its ramp node, and its ramp falls at
   1.36 V/ns there, so one edge moves by 0.53 ps rms. The model moves each second lobe by it.
   A shift of the second lobe leaves both lobes' areas unchanged, so it adds about 2 pi 10 MHz
   0.53 ps, 3e-5 of a lobe's area, at the edge of the null window, which is far under the
   null's floor.

Parameters by corner
   Model bench runs at tt, slow and fast (``signoff sim signoff/anknotchpulse.toml model
   --corner C --samples 0``, mixer and DAC extracted):

   .. list-table::
      :header-rows: 1

      * - Parameter
        - tt
        - slow
        - fast
      * - lf common mode at idle (V)
        - 0.784
        - 0.754
        - 0.777
      * - Pulse peak, bit 1 and bit 0 (mV)
        - 314, 316
        - 311, 314
        - 296, 297
      * - Lobe spacing, peak to trough (ps)
        - 470
        - 595
        - 420 to 425
      * - Net area, bit 1 and bit 0 (% of a lobe)
        - -0.23, -1.32
        - -3.33, +2.37
        - +0.95, -1.24
      * - vtune for 5.300 GHz (V)
        - 0.692
        - 0.489
        - 0.927
      * - f_LO of the mixer run at that vtune (GHz)
        - 5.2965
        - 5.2929
        - 5.2997
      * - LO amplitude, differential peak (V)
        - 0.681
        - 0.589
        - 0.725
      * - Wake delay and time constant (ps)
        - 36, 474
        - 835, 639
        - 152, 54
      * - Feed-through at mid-code, on and across the trim axis (mV at the primary)
        - 3.55, -0.26
        - 2.28, -0.27
        - 3.08, -0.15
      * - LSB (mV at the primary)
        - 5.11
        - 3.70
        - 4.72
      * - Conversion gain c1 (mA/V into the primary)
        - 4.96
        - 4.12
        - 6.65
      * - Primary capacitance (fF) and resistance (ohm) per side
        - 151, 388
        - 151, 1236
        - 163, 173
      * - Load over primary at f_LO
        - 0.484
        - 0.484
        - 0.484
      * - Detector gain (hold over primary)
        - 0.686
        - 0.451
        - 0.606
      * - Sensing angle against the trim axis (degrees)
        - -1.0
        - 3.8
        - 2.2
      * - Hold memory at the next comparison (%)
        - 0.54
        - 31.7
        - 0.005
      * - Detector noise at the hold (uV rms, LSB of hold)
        - 62, 0.018
        - 56, 0.034
        - 70, 0.025
      * - Edge jitter (ps rms)
        - 0.53
        - 0.49
        - 0.40
      * - Model's calibrated code
        - 15
        - 15
        - 15
      * - Null depth, transistors and model, worst of 4 (dB)
        - 28.15, 28.91
        - 25.06, 27.84
        - 26.28, 26.00
      * - Null error (dB)
        - 0.76
        - 2.78
        - 0.28
      * - Tone at f_LO in the long train (dB)
        - -44.1
        - -64.4
        - -45.0
      * - Logic bench cases on the measured detector: cases, failures, misses
        - 131, 0, 0
        - 131, 0, 63
        - 131, 0, 0

Planted fault vco_pair_oversized
   The patch tests/faults/vco_pair_oversized.patch enters both devices of the VCO's
   cross-coupled pair with 72 fingers instead of 48. On a patched copy the tuning bench at tt
   gives 4.559 to 5.464 GHz, so tune_high_tt (at least 5.6 GHz) fails. The model bench on the
   same copy at tt needed one added tuning point and moved as follows:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Design
        - Fault
      * - vtune for 5.300 GHz (V)
        - 0.693
        - 0.878
      * - f at vtune 0.59, 0.69, 0.79 V (GHz)
        - 5.110, 5.296, 5.454
        - 4.888, 5.060, 5.203
      * - LO amplitude, differential peak (V)
        - 0.680
        - 0.640
      * - Wake delay and time constant (ps)
        - 35, 475
        - 26, 435
      * - LSB at the primary (mV)
        - 5.12
        - 5.32
      * - Null depth, transistors and model (dB)
        - 28.33, 28.75
        - 29.34, 28.87

Run time
   The three corners ran side by side on an 8-core AMD EPYC host shared with other runs, and
   each took 341 to 352 s of wall time. At tt the transistor run took 39 s, the mixer 17 s, the
   eight mismatch samples 199 s (about 6 s for the mixer and DAC and 19 s for the comparator
   each), the tone's measurement about 25 s and the logic cases under 1 s. The mismatch samples
   are the only large addition, about 3.3 CPU-minutes a corner on this host. The notes before
   this change measured 4.5 CPU-minutes at tt on a 2.0 GHz host where check.sp took 101 s
   against 39 s here, so the samples should cost about 9 CPU-minutes a corner there, 26 for the
   three corners, which is 1.5 first-cut tx runs of 17 CPU-minutes.

Limits of the model
   The detector run keeps 0.54 % of the previous step at tt, while the fits to the mismatch
   runs found 7 to 12 % (Calibration in mismatch). The detector run drives the primary from
   50 ohm sources, not through the output network, and the difference has not been followed
   further. At slow the hold has not settled 6 ns into a step and keeps 31.7 %, and its gain
   falls to 0.45. The record at slow shows this as 46.9 % of draws off the nearest code (23.9 %
   at tt). The conversion is a cubic in the instantaneous lf, so the mixer's own delay is a phase
   at f_LO, and the generator's pulses are taken isolated and added, so a pulse's effect on its
   neighbour's shape is left out. The mismatch samples take the LO from ideal sources through
   50 ohm and not from the VCO, and vary the MOS devices only (the kit's resistors and
   capacitors keep their corner values).

Open points
-----------

Mixer headroom at slow
   With the LO frozen at a crossing (both quad gates at vdd), the lobe at its peak (lf_p and
   lf_n at 0.82 V plus and minus 0.15 V) and the code at 0, 16 and 31, the low-side tail node
   falls to 0.06 to 0.08 V at slow, where the tail device is 46 to 65 mV short of saturation, the
   DAC units up to 97 mV short, and the high-side transconductor up to 81 mV short
   (benches/review/headroom.sp on the schematic, ``make review-corners``). At tt the tail is
   39 mV short and the transconductor 1.4 mV; at fast all but the DAC units hold. The first
   cut's smaller DAC the shortfalls at slow were 46 mV (tail) and 70 mV (transconductor). Wider quad and transconductor devices and a higher
   lf common mode each move one margin at the other's cost, and no size change brought both
   above zero at 1.08 V. The tx rows hold at slow, where the lobes compress a little at their
   peaks. In the tx run at slow the lf common mode is 0.754 V and the tail nodes sit at about
   0.08 V even between pulses.

Sampler load after ready
   Before the sign detector repair, with hold_en low the sampler still loaded each side of the
   primary by about 73 fF and 1.46 kohm at 5.3 GHz (an AC check with the LO frozen and one switch
   pair on), mostly the junction capacitance of the transmission-gate hold switches seen through
   an on commutating switch. The repair's load is compared in the sign detector section. The
   review bench measures 1.46 dB between the burst swing with the hold capacitors connected and
   disconnected, but the swing with no sampler at all has not been measured.

Hold settling
   Before the sign detector repair below, the hold capacitors settled with a time constant of
   about 1.4 ns in the offset bench, and each comparator clock edge kicks about 80 mV of common
   mode onto them. The 100 um2 input pair adds
   about 1.5 pF per side, so 2 pF of hold does not fully swamp it.

Run times
---------

All times below are CPU times on an Intel Xeon at 2.00 GHz with 8 cores. One tx run of the
first cut at typical (95 ns of calibration, wake and burst, about 108 ns in all) took 17.0
CPU-minutes alone (``signoff sim ... tx --corner tt --samples 0``). The tx bench now adds a
vtune search of 3.1 to 3.9 CPU-minutes, and its transmitter run on the extracted mixer and DAC
took 13.9 to 14.1 CPU-minutes, so a whole tx bench run took 17.1 CPU-minutes at tt and 17.9 at
slow. The extracted netlists did not slow the run, because the merged mixer has the
schematic's 18 devices and the merged DAC 43 against its schematic's 100.

The whole ``signoff run signoff/anknotchpulse.toml`` of the landed first cut was not timed on
this host (its ``.ci/run`` took 1356 s of wall time here). After the extracted view went in, the
``.ci/run`` on a clean clone with an empty HOME timed each configuration (its own output):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall time
     - CPU time
   * - signoff/anknotchpulse.toml
     - 2831 s
     - 22018 s user and 91 s system (368.5 minutes)
   * - signoff/anp_mixer.toml
     - 14 s
     - 42 s
   * - signoff/anp_trimdac.toml
     - 140 s
     - 420 s

The whole run is 375 CPU-minutes, 22 first-cut tx runs against the budget of 25. By the times
that the command benches log for each ngspice run, the 13 tx runs (three corners and ten
mismatch samples, search included) take about 262 of them, the three cal_sweep runs about 56,
and the other benches together about 57. The review runs are no longer part of CI (``make
review``). On a 2-core host of the same speed the run would take about 190 minutes, over CI's
120, so such a host needs a faster processor or the mismatch samples shared out.

Run times on an AMD EPYC at 2.45 GHz
   On an AMD EPYC host at 2.45 GHz with 8 cores, one tx bench run at tt took 6.4 CPU-minutes
   (``signoff sim signoff/anknotchpulse.toml tx --corner tt --samples 0``, 383.7 s of user time,
   with a few other runs beside it), 5.0 at slow and 6.1 at fast. The clean-clone ``.ci/run`` of
   commit 77d14a5 took 32.6 minutes of wall time and 222.1 CPU-minutes in all (its own ``time``
   of the whole script: 219.9 minutes user and 2.2 minutes system), of which the ``signoff run``
   of signoff/anknotchpulse.toml was 1804 s of wall time and 215.6 CPU-minutes. Inside that run,
   with all 8 cores busy, the command logs give 8.0, 6.1 and 7.6 minutes for the tx runs at the
   three corners and 97.7 minutes for all 13 tx runs, 22.5 for the three cal_sweep runs and 32.1
   for the three model runs. The whole run is therefore 34.7 tx runs of the stand-alone tt run
   (27.8 of the tt run inside CI), against the budget of 25, so the budget is missed and listed
   on the pending list. The additions of this tree are the offset bench at slow and fast (60
   more mismatch samples, about 35 CPU-minutes), the model bench's mismatch samples for the
   record's spreads (about 10), and the wake bench on the transmitter core (about 5 with its
   fault). The first cut's share of the run was 22 tx runs on the 2.0 GHz host.

On a 2.0 GHz host shared with other runs (about 7 busy cores), one sample of ``make
mismatch-sweep`` (132 ns) took 1313 to 1668 s of CPU, and the calibration alone (68 ns) about
800 s. One cal_sweep run at typical (120 ns) took 1428 s, about 1.1 tx runs on the same host.
Eight tx runs in parallel on this host with other work took more than 30 minutes each, so the tx
and cal_sweep benches allow 60.

Run times of commit fecc9d3
   The clean-clone ``.ci/run`` of commit fecc9d3 with an empty HOME took 2068 s of wall time on
   8 cores of an AMD EPYC. Its ``signoff run`` commands took 13108 s user and 64 s system for
   signoff/anknotchpulse.toml (1838 s of wall time), 210 s for signoff/anp_crossings.toml, 41 s
   for signoff/anp_mixer.toml and 187 s for signoff/anp_trimdac.toml, 226.8 CPU-minutes in all
   against the budget of 200, which the pending list records. The build and the tests were not
   timed. Inside that run the tx bench at tt took 8.0 CPU-minutes (search and transmitter run,
   from its command log).
