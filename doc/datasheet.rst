anknotchpulse datasheet
=======================

anknotchpulse is a duty-cycled impulse-radio UWB transmitter macro for IHP SG13G2 at 1.2 V. It
sends one BPSK monocycle per clock cycle at up to 500 Mpulse/s. The monocycle is up-converted by
an LC VCO in a Gilbert mixer, so the emitted spectrum has a null at the LO frequency. You tune
the LO onto a 5 GHz WLAN channel, and the null spares a co-located WLAN receiver. At every
power-up the macro cancels its own LO feed-through, which would otherwise fill the null, with a
sign detector, a 5-bit trim DAC and a SAR.

Features (transistors with the extracted mixer and DAC, from the clean-clone CI run of commit fecc9d3):

* null depth of 25.1 dB or more at the LO frequency at every corner (21.6 dB in 10 mismatch samples at tt)
* LO feed-through calibrated at power-up in 68 ns at most, with no external trim, to -48.7 dB or less at every corner (-37.8 dB in 10 mismatch samples at tt)
* 5.2 to 5.4 GHz LO over every corner with one tuning voltage
* VCO wake within 1 dB in 2.5 ns over the tuning range, so the radio is off between bursts
* 377 mVpp or more at the antenna at every corner, 8.5 mW at 500 Mpulse/s (17 pJ a pulse)

Block diagram
-------------

::

    clk, data ─► monocycle generator ─lf_p/lf_n─► Gilbert mixer ─rf_p/rf_n─► autotransformer ─► antenna
    pw[1:0]   ─►  (delay cells, shaper, OTA)        ▲    (two tails)   │        (off chip)       (off chip)
                                                    │   tail_a/tail_b ◄── trim DAC ◄── code, half ──┐
    vtune ─► LC VCO ─ind_p/ind_n (LO)───────────────┤                                               │
             (tank inductor off the macro)          └────────► sign detector ── cmp ──► anp_cal (SAR)
                                         rf_p/rf_n ──────────► (sampler, StrongARM) ◄── hold_en, cmp_clk
    rst_n, tx_en ─────────────────────────────────────────────────────────────────────► anp_cal

The blocks are:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Cells
     - Function
   * - Monocycle generator
     - anp_inbuf, anp_delay, anp_shaper, anp_ota (spice/anp_pulsegen.spice)
     - Latches data on the rising clock edge and launches a monocycle from the falling edge.
       Current-starved delay cells time the two lobes, and a push-pull shaping stage drives them
       into rppd loads held at 0.82 V by a unity-gain OTA. The data bit sets the polarity.
   * - LC VCO
     - anp_vco
     - Cross-coupled NMOS pair with MOS varactors and a switched tail. A pre-charge pulse at
       enable starts the oscillation.
   * - Gilbert mixer
     - anp_mixer (drawn)
     - NMOS transconductor with split tails (tail_a, tail_b) and an rppd degeneration resistor,
       NMOS switching quad, output to the autotransformer primary.
   * - Trim DAC
     - anp_trimdac (drawn)
     - 5-bit binary current steering between tail_a and tail_b, 48 uA a step at typical, with a
       half step for rounding during calibration.
   * - Sign detector
     - anp_sampler, anp_strongarm, anp_holdbias (spice/anp_signdet.spice)
     - Samples the residual LO at the primary with switches driven by the LO and compares the
       held voltages in a StrongARM latch.
   * - Shared bias
     - anp_bias
     - One self-biased rppd reference feeds the VCO tail, the mixer tails, the DAC unit, the pulls,
       the delay cells and the OTA, so the pulse, the feed-through and the trim step scale
       together.
   * - Calibration logic
     - anp_cal (rtl/anp_cal.sv)
     - Sequencer and SAR, clocked by clk, in SystemVerilog.

Pins
----

The xschem symbol xschem/anp_tx.sym places the macro in a schematic. It netlists as an instance
of the subcircuit anp_tx in spice/anp_tx.spice, which it includes, with the pins in the order
below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V RF and analog supply and ground
   * - vddd
     - supply
     - 1.2 V supply of the comparator, the DAC drivers and the logic
   * - clk
     - input
     - Reference clock, 500 MHz for a 500 Mpulse/s burst
   * - data
     - input
     - Bit to send, latched on the rising clock edge. 1 gives a positive first lobe
   * - rst_n
     - input
     - Power-up reset, active low. Its release starts calibration
   * - tx_en
     - input
     - Burst enable, sampled on rising clock edges
   * - pw1, pw0
     - input, static
     - Pulse width code. 10 is the design point
   * - vtune
     - input, analog
     - VCO tuning voltage
   * - ind_p, ind_n
     - analog
     - Tank inductor terminals (the LO)
   * - rf_p, rf_n
     - output, analog
     - Mixer output to the autotransformer primary, whose centre tap is at vdd
   * - ready
     - output
     - Calibration done
   * - code4 to code0
     - output
     - Calibrated trim code, most significant bit first

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd, vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - clk frequency
     -
     - 500
     -
     - MHz
   * - clk, data edges (through 50 ohm)
     -
     - 50
     -
     - ps
   * - data and tx_en change after a rising clk edge
     - 0.2
     - 0.3
     - 0.8
     - ns
   * - vtune
     - 0.1
     -
     - 1.1
     - V
   * - rst_n low after supplies and clk are valid
     - 1
     -
     -
     - us

A data edge at the rising clock edge itself can latch the wrong bit.

The macro needs these parts around it, which its benches model:

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Tank inductor between ind_p and ind_n, centre tap at vdd
     - 0.8 nH a half, Q of 10 at 5.3 GHz (benches/models/tank.spice)
   * - Output autotransformer from rf_p and rf_n, centre tap at vdd
     - 2:1, k of 0.843 (benches/models/output.spice)
   * - Antenna
     - 100 ohm differential, with 150 fF of pad a side

Using the macro
---------------

Power-up and calibration
   Hold rst_n low for at least 1 us after the supplies and clk are valid, so that the bias
   reference has settled. Releasing rst_n starts calibration. The release is synchronised to clk
   and takes effect on the second rising clock edge after rst_n goes high. The logic turns on the
   VCO and the mixer, keeps the generator idle and sets the code to 10000. After one settling
   period and one pre-calibration period (8 ns each, four clock cycles), in which the hold
   capacitors are shorted together, five SAR steps decide the code from the most significant bit
   down. In each step half a trim step is moved from tail_a to tail_b so that the code is rounded
   rather than truncated, the sampler demodulates the residual LO at the primary onto its hold
   capacitors, and the StrongARM fires in the step's last clock cycle. In steps 2 to 5 the hold
   capacitors are first disconnected and shorted for one clock cycle, which clears the previous
   step. The final code is applied for one check period with the hold capacitors disconnected, and
   ready rises 64 ns after the synchronised release, 66 to 68 ns after rst_n goes high. The code is held on code4 to code0 until the next
   reset. vtune must already sit at the channel's value during calibration, because the
   feed-through's phase depends on the LO frequency.

Sending a burst
   After ready, the VCO and the mixer follow tx_en. Raise tx_en synchronously with clk. The VCO
   is within 1 dB of its amplitude about 2 ns after it is enabled, and the generator stays idle
   for three clock cycles, so the first bit sent is the one latched on the fourth rising edge
   after tx_en is seen high. If tx_en is raised again within two clock cycles after it was seen low, while the VCO and the mixer are still on, or is already high when ready rises, the generator is not held idle, and the first bit is the one latched on the first rising edge with tx_en high. Each bit is latched on a rising clock edge and its monocycle is
   launched from the next falling edge. The last bit sent is the one latched on the last rising
   edge with tx_en high. The VCO and the mixer stay on for two more clock cycles, so that the
   last pulse is sent whole, and then turn off.

Choosing the channel
   The null sits at the LO frequency, which vtune sets (see the tuning curve below). Channel 60
   (5.300 GHz) needs about 0.69 V at typical, 0.49 V at slow and 0.92 V at fast, so vtune must
   come from a frequency loop or a per-part setting. The null depth below is the highest level
   within 10 MHz of the LO, so the LO must be held within a few MHz of the channel.

Pulse width
   pw1 and pw0 set the delay cells' starving current. Code 10 is the design point, at which
   every figure below was measured.

Characteristics
---------------

.. results begin: written by doc/write_results.py

From ``signoff run signoff/anknotchpulse.toml`` at commit fecc9d302119, verdict OPEN, on AMD EPYC, 8 cores (30.6 minutes of checks; 16 of the run's sources checked against the commit).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Main function on transistors at typical: pulses of the right polarity, of 8 sent (bits)
     - at least 8
     - 8
     - 
     - 
     - extracted anp_mixer and anp_trimdac, other blocks schematic, tx bench
   * - Main function on transistors at every corner: pulses of the right polarity, of 8 sent (bits)
     - at least 8
     - 8
     - 8
     - 8
     - extracted anp_mixer and anp_trimdac, other blocks schematic, tx bench
   * - Null depth over f_LO +-10 MHz after calibration, transistors with the extracted mixer and trim DAC (dB)
     - at least 15
     - 28.76
     - 25.12
     - 26.73
     - extracted anp_mixer and anp_trimdac, other blocks schematic, tx bench
   * - Null depth of 20 dB after extraction (stretch) (dB)
     - at least 20 (stretch)
     - 28.76
     - 25.12
     - 26.73
     - extracted anp_mixer and anp_trimdac, other blocks schematic, tx bench
   * - Residual LO at the load after calibration, relative to the pulse peak, extracted mixer and trim DAC (dB)
     - at most -30
     - -49.65
     - -52.97
     - -48.78
     - extracted anp_mixer and anp_trimdac, other blocks schematic, tx bench
   * - Residual LO after calibration in every sample of a fixed-seed mismatch run (dB)
     - at most -30
     - -37.82 worst of 10 samples
     - 
     - 
     - extracted anp_mixer and anp_trimdac, other blocks schematic, tx bench
   * - Residual LO before calibration, at mid-code (reported) (dB)
     - reported (stretch)
     - -41.61
     - -44.42
     - -40.54
     - extracted anp_mixer and anp_trimdac, other blocks schematic, tx bench
   * - Time from enable until the VCO amplitude stays within 1 dB of its final value (ns)
     - at most 5
     - 1.157
     - 2.455
     - 1.399
     - extracted anp_mixer and anp_trimdac, other blocks schematic, wake bench
   * - Lowest VCO frequency over the 0.1 to 1.1 V tuning voltage, at typical (GHz)
     - at most 5
     - 4.73
     - 
     - 
     - schematic, tuning bench
   * - Highest VCO frequency over the 0.1 to 1.1 V tuning voltage, at typical (GHz)
     - at least 5.6
     - 5.772
     - 
     - 
     - schematic, tuning bench
   * - Lowest VCO frequency over the tuning voltage, at every corner (GHz)
     - at most 5.2
     - 4.73
     - 4.827
     - 4.632
     - schematic, tuning bench
   * - Highest VCO frequency over the tuning voltage, at every corner (GHz)
     - at least 5.4
     - 5.772
     - 5.914
     - 5.56
     - schematic, tuning bench
   * - Peak-to-peak differential pulse voltage at the 100 ohm antenna load (mV)
     - at least 250
     - 448.4
     - 448.8
     - 377.7
     - extracted anp_mixer and anp_trimdac, other blocks schematic, tx bench
   * - Average supply power during a 500 Mpulse/s burst (mW)
     - at most 20
     - 8.488
     - 
     - 
     - extracted anp_mixer and anp_trimdac, other blocks schematic, tx bench
   * - Difference between the model's and the transistors' null depth at the calibrated code (dB)
     - at most 3
     - 0.09168
     - 
     - 
     - model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic), model bench
   * - Model: residual LO line in the long pseudo-random train PSD, relative to the PSD peak (reported) (dB)
     - reported (stretch)
     - -47.04
     - -63.45
     - -48.34
     - model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic), model bench
   * - Calibrated code against the best code of an exhaustive sweep (stretch) (LSB)
     - at most 1 (stretch)
     - 0
     - 0
     - 0
     - extracted anp_mixer and anp_trimdac, other blocks schematic, cal_sweep bench
   * - StrongARM input offset sigma before any trim (mV)
     - at most 1
     - 0.9249, sigma of 30 samples
     - 
     - 
     - schematic, offset bench
   * - Phase margin of each unity-gain OTA with its load (deg)
     - at least 60
     - 103.3
     - 134.6
     - 100.6
     - extracted anp_mixer, other blocks schematic, ota_loop bench
   * - Self-biased reference within 5% of its final current after a supply ramp (us)
     - at most 1
     - 0.04908
     - 0.03417
     - 0.06069
     - schematic, bias_start bench
   * - Calibration cases run by the self-checking logic bench around the model (cases)
     - at least 32
     - 131
     - 
     - 
     - RTL of anp_cal with the detector model, logic_bench bench
   * - Failed checks in the self-checking logic bench (cases)
     - at most 0
     - 0
     - 
     - 
     - RTL of anp_cal with the detector model, logic_bench bench
   * - Outputs unknown after reset in Icarus (outputs)
     - at most 0
     - 0
     - 
     - 
     - RTL of anp_cal with the detector model, logic_bench bench
   * - Worst setup slack of the routed logic at the slow and fast corners with a 5% derate (ns)
     - at least 0
     - 0.108
     - 
     - 
     - routed netlist of anp_cal, logic_flow bench
   * - Worst hold slack of the routed logic at the slow and fast corners with a 5% derate (ns)
     - at least 0
     - 0.0756
     - 
     - 
     - routed netlist of anp_cal, logic_flow bench
   * - Routing and design-rule violations of the routed logic (violations)
     - at most 0
     - 0
     - 
     - 
     - routed netlist of anp_cal, logic_flow bench
   * - Generator pulses with the polarity of their bit, of 8 sent, worst of the starts from each stored state of its latches (bits)
     - at least 8
     - 8
     - 8
     - 8
     - extracted anp_mixer, other blocks schematic, startup bench
   * - Failed checks of the logic bench's cases on the corner's measured detector (cases)
     - at most 0
     - 0
     - 0
     - 0
     - model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic), model bench
   * - Logic bench cases ending off the nearest code on the corner's measured detector (reported) (cases)
     - reported (stretch)
     - 0
     - 1
     - 0
     - model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic), model bench
   * - Generator pulses with the polarity of their bit, of 8 sent (bits)
     - at least 8
     - 8
     - 8
     - 8
     - extracted anp_mixer, other blocks schematic, pulsegen bench
   * - Worst null depth of the generator's pulses times an ideal 5.3 GHz LO, neighbours' tails included (dB)
     - at least 22
     - 31.11
     - 28.06
     - 27.83
     - extracted anp_mixer, other blocks schematic, pulsegen bench
   * - Phase margin of the shared bias reference loop with its outputs loaded (deg)
     - at least 60
     - 77
     - 71.26
     - 75.94
     - schematic, bias_loop bench
   * - LF spectral peak of the generator's pulses (median of the burst) (MHz)
     - 425 to 575
     - 708.5
     - 
     - 
     - extracted anp_mixer, other blocks schematic, pulsegen bench
   * - How far the LF spectrum stays under its peak above four times the peak frequency, worst pulse (dB)
     - at least 25
     - 14.84
     - 15.56
     - 14.07
     - extracted anp_mixer, other blocks schematic, pulsegen bench
   * - Hold difference over an in-phase tone at the primary, 4 ns after the hold connects (V/V)
     - at least 0.3
     - 0.5837
     - 0.5542
     - 0.4255
     - schematic, detector bench
   * - Share of one step's held difference still on the hold at the next step's comparison (5 % of the step before the last one is under 0.1 LSB) (%)
     - at most 5
     - 0.00346
     - 3.824
     - 0.000236
     - schematic, detector bench
   * - Comparator decision with the tone's sign, taken within the 2 ns comparison cycle (decisions)
     - at least 1
     - 1
     - 1
     - 1
     - schematic, detector bench
   * - StrongARM input offset sigma before any trim, at slow and fast (mV)
     - at most 1
     - 
     - 0.5841, sigma of 30 samples
     - 2.069, sigma of 30 samples
     - schematic, offset bench
   * - Outputs of the routed logic that a decode of several flops could glitch (outputs)
     - at most 0
     - 0
     - 
     - 
     - routed netlist of anp_cal, logic_flow bench
   * - Failed checks of the logic bench run on the routed netlist (checks)
     - at most 0
     - 0
     - 
     - 
     - routed netlist of anp_cal, logic_flow bench
   * - Outputs of the routed netlist unknown after reset in Icarus (outputs)
     - at most 0
     - 0
     - 
     - 
     - routed netlist of anp_cal, logic_flow bench
   * - Model: tone at f_LO with the generator idle, over the pulse peak (dB)
     - reported
     - -51.79
     - -53.23
     - -49.63
     - model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic), model bench
   * - Model: bit-independent part of the tone at f_LO, over the pulse peak (dB)
     - reported
     - -54.55
     - -50.9
     - -65.57
     - model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic), model bench
   * - Model: calibrations within -30 dB, 1000 draws of this corner's spreads (%)
     - reported
     - 100
     - 100
     - 100
     - model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic), model bench
   * - Model: worst residual of the 1000 draws (dB)
     - reported
     - -37.93
     - -41.66
     - -33.64
     - model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic), model bench
   * - Logic cases off the nearest code with this corner's measured detector (cases)
     - reported
     - 0
     - 1
     - 0
     - model, checked against transistors (extracted anp_mixer and anp_trimdac, other blocks schematic), model bench
   * - Logic cases off the nearest code, detector within the design's range (cases)
     - reported
     - 1
     - 
     - 
     - RTL of anp_cal with the detector model, logic_bench bench

.. results end

In the 10 fixed-seed mismatch samples at tt of the same run, the residual after calibration
(the idle peak) is -37.5 dB or lower and the null 22.9 dB or more. The comparator's offset sigma
of 30 samples is 0.925 mV at tt, 0.584 mV at slow and 2.07 mV at fast.

Curves
------

Each plot is drawn by ``make datasheet-plots`` from the runs named under it (benches/post/
datasheet_plots.py, benches/post/tx_post.py and benches/post/model_post.py).

.. figure:: tx_burst_tt.png

   The 8-bit burst at the antenna after calibration and wake, and the single-period spectrum of
   its worst pulse with the null at f_LO. Transistors with the extracted mixer and DAC, tx bench
   at tt of the sign-off run.

.. figure:: model_lo_tone_tt.png

   Spectrum of a pseudo-random train of 1024 pulses (512 of each bit) from the model at tt,
   within 20 MHz of f_LO, with the tone at f_LO and its two parts marked. Model bench at tt of
   the sign-off run.

.. figure:: monocycle.png

   One monocycle at the generator's output (lf_p - lf_n) and its single-period spectrum.
   Schematic generator loaded by the extracted mixer, pulsegen bench at tt of the sign-off run.

.. figure:: tuning_curve.png

   f_LO against vtune at the three corners, with the 5.2 to 5.4 GHz band. Schematic VCO with its
   loads, ``make datasheet-runs``.

.. figure:: wake.png

   The LO after vco_en rises at 1 ns at the three corners. Schematic VCO, wake bench of the
   sign-off run. The dashed line is 5 ns after the enable.

.. figure:: calibration.png

   Trim code and the f_LO tone at the load during calibration, at tt and in one mismatch sample.
   Transistors with the extracted mixer and DAC, tx bench of the sign-off run.

.. list-table:: Drawn cells
   :header-rows: 1

   * - Mixer (layout/anp_mixer.tcl)
     - Trim DAC (layout/anp_trimdac.tcl)
   * - .. image:: anp_mixer_layout.png
     - .. image:: anp_trimdac_layout.png

Model
-----

model/anp_tx_model.sv is a real-number SystemVerilog model of the whole transmitter, from the
generator's lf output to the 100 ohm load, with anp_cal itself as its SAR and
model/anp_signdet_model.sv for the feed-through, the trim and the sign detector. Its equations
are the following:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Equation
   * - Generator
     - lf(t) is the sum over launches of the measured pulse of the launch's bit, read from the
       clock's falling edge, with each second lobe moved by a seeded draw of the edge jitter
   * - VCO
     - vlo = A w(t) cos(phi), with dphi/dt = 2 pi f(vtune) piecewise linear through measured
       points, and w(t) = 1 - exp(-(t - t_en - t_d)/tau) after the enable
   * - Mixer
     - Current into the primary i = w(t) Re{[F + (code - 16) D + c1 lf + c2 lf^2 + c3 lf^3]
       exp(j phi)}, where F is the feed-through at mid-code and D the trim step as phasors
   * - Output network
     - The autotransformer of the bench per side in four state equations, with the primary's
       capacitance and conductance fitted to an AC run
   * - Sign detector
     - The hold takes gain times the residual projected on the sensing axis, plus offset,
       seeded noise and a memory of the previous comparison, and cmp is its sign at cmp_clk

The model bench (benches/model.tcl) makes every parameter from block runs of the transistors at
the same corner, calibrates with the model, runs the transistors once at the model's code with
four pulses, and compares the two on the tx bench's single-period spectrum. It then sends a
pseudo-random train of 1024 pulses through the model for its PSD, and calibrates 1000 times with
drawn feed-through and detector errors.

At tt the model's null is 28.47 dB against 28.38 dB on the transistors (0.09 dB apart, at most
3 dB allowed), 1.42 dB apart at slow and 1.06 dB at fast. The LO line of the long train is
-47.0, -63.5 and -48.3 dB under the PSD peak at tt, slow and fast. It holds the part of each
pulse that does not change sign with the bit as well as the residual. The share of 1000
calibrations with drawn feed-through and detector errors that meet -30 dB, and the worst draw,
are given at each corner in the results table.

Noise
   ngspice has no periodic noise analysis and its devices are silent in transient, so both noise
   figures are estimates from .noise at an operating point. The sampler and hold give about
   60 uV rms at the hold, a few hundredths of an LSB, which the model adds to every comparison.
   The StrongARM's own noise during its decision is not part of this estimate. The delay cell
   gives about 0.5 ps rms of edge jitter, which moves the second lobe without changing either
   lobe's area and adds about 3e-5 of a lobe at the edge of the null window.

Open items
----------

The rows and findings still open are listed, with their reasons, in signoff/pending, which CI
prints. The generator's LF peak lies at 708.5 MHz rather than near 500 MHz and its sidelobe is 14.1
to 15.6 dB, after three attempts recorded in the design notes. The comparator's offset sigma is
2.07 mV at fast against 1 mV, the comparator's offset is not cancelled, the mixer's tail leaves
saturation at the lobe peak at slow, and a mismatch sample's calibrated code can lie one LSB from
the best code. Every other row of the specification holds. At fast, a part whose comparator offset lies in the tail of its spread can calibrate above the -30 dB residual limit (failing).
