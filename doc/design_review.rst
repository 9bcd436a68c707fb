Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked from the requirements and the plan alone, by reading and hand
calculation. A second reading of the plan added the cases S1 and S2. Each row
gives the failing case, how much it matters, the fix now in the design, and the
bench or run that covers it. Where no bench covers a row yet, the row says so
and names the part that will. The figures of the failing cases come from schematic runs made while the
blocks were designed. The figures of the fixes in rows 6, 9 and S1 come from
the CI run of commit a8e0df5, with the drawn comparator extracted, and rows 4,
7 and 11 name their recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A self-timed reset taken straight from the latch outputs restarts the
       comparator after every decision, 20 to 140 times in one 417 ns CLKC
       pulse, which costs 1 to 14 pJ a bit. Taken from Q and QB it never
       evaluates.
     - breaks comparator energy and power
     - A decided latch, set when exactly one latch output is low (read through
       detectors skewed low) and cleared only while CLKC is low. The internal
       clock is CLKC and not decided.
     - comparator_evaluations (evaluations per pulse at 1 mV, 10 mV and
       0.5 V must be exactly one, each with the decided latch set while CLKC
       is high), comparator_energy over four cycles, comparator_delay
       (polarity at +-1 mV and +-0.2 mV)
   * - 2
     - The kit draws mismatch in expansion order, so a kit device ahead of the
       comparator, or a different device order, gives the test-mode deck a
       different comparator from the offset deck.
     - breaks testmode_trip
     - Both test-mode decks come from one template with the comparator as the
       first instance, and the comparator is the first instance of pleta_adc.
     - testmode fails unless every comparator device has the same delvto and
       factuo in both decks
   * - 3
     - TEST reaching the multiplexer at once makes an interrupted conversion
       read the pins for its later bits.
     - wrong codes in normal use
     - TEST is synchronised and TESTEN changes only at the start of cycle 11.
       The multiplexer is break before make.
     - testmode_change (whole converter at tt), logic_bench (TEST raised in
       the middle of a conversion and dropped again, on the model)
   * - 4
     - Pins at 0.5 V in test mode shift the comparator's offset by 1 to 1.7 mV
       against its common mode of VDDA/2 in conversion.
     - breaks testmode_trip
     - Test-mode pins are driven around VDDA/2, and the comparator's reference
       deck uses the same common mode and source impedance.
     - testmode at every corner, 3 samples each. The recorded sweep
       ``make record-offset-cm`` (ff_hot, 6 samples, schematic, 2026-12-25,
       doc/comparator_records.rst): moving the inputs from VDDA/2 to 0.5 V
       shifts the offset by at most 0.26 mV, with a sigma of 0.15 mV.
   * - 5
     - At ss_cold every switch near mid-rail is in weak inversion. A long top
       switch leaves the first conversion after a large step off by tens of
       LSB, which repeating a level hides.
     - breaks dc_levels at ss_cold
     - Short, wide top switches sized at ss_cold, sampling path tau at most
       100 ns there.
     - dc_levels converts each level once, straight after a step of alternating
       sign, at every corner. sampling (settle_error_lsb) at ss_cold.
   * - 6
     - With the pair at 0.54 V at ss_cold a pair of W/L 3 sets 120 to 360 nA and
       T_OD of 50 to 150 ns.
     - breaks decision_time
     - Input pair W/L of 13.6 at 3.4 um2. The premise does not hold in this
       kit: V_TN is about 0.35 V at ss_cold, so the pair is in moderate to
       strong inversion at 0.54 V and would draw some 90 uA. A narrow long tail
       in triode sets 10 to 12 uA instead, and the drawn comparator decides at
       1 mV in 7.6 to 8.4 ns at ss_cold (CI run of commit a8e0df5), with
       the gate capacitors on FN and FP that lower its noise.
     - comparator_delay at ss_cold, 0 and 105 C
   * - 7
     - Minimum-size latch NMOS and FN/FP loads add 3 to 4 mV of offset after the
       preamp gain.
     - costs margin on offset_sigma
     - Latch NMOS 0.5/0.5 (0.25 um2) and FN/FP loads 0.15/2 (0.30 um2).
     - comparator_offset on 30 seeds. The recorded split ``make
       record-offset-split`` (tt, schematic, 2026-12-25,
       doc/comparator_records.rst) puts 3.0 mV on the pair, 1.1 mV on the
       latch NMOS and under 0.2 mV on each other group. It leaves out the
       kit's width and length draws.
   * - 8
     - A latch output on the upper NMOS of a NAND stack sees a load that depends
       on the stored state, about 1 mV of memory of the last decision.
     - threatens model_match and linearity
     - Latch outputs drive the grounded-source NAND input.
     - comparator_memory (trip after a forced +50 mV decision against after a
       forced -50 mV one, within 0.1 mV)
   * - 9
     - Transistor logic and 2,048 capacitor nodes make a whole-converter
       transient take 9 to 50 minutes.
     - costs CI time
     - The RTL runs through d_cosim with kit inverters at its outputs, only
       probed nodes are saved, gear integration, a 20 ns step limit in quiet
       stretches, and the test-mode search steps once a cycle inside one
       transient. The DAC's bit drivers share one enable pair an array.
     - the run times in the README. In the CI run of commit a8e0df5 a 90 us
       converter run took 3.5 to 4.1 minutes on one thread at reltol=1e-4 under
       full load. The power bench with the logic as gates (5.9 minutes) and
       model_match (5.7 minutes) are over the 5 minute target. A looser
       tolerance stalled at ss_cold.
   * - 10
     - The SNDR budget used the MSB DNL sigma and 0.6 mV of noise, which add to
       56.4 dB rather than 58 dB.
     - costs margin on SNDR
     - Mismatch term taken as the rms error over codes, comparator noise at tt
       at most 0.5 mV.
     - model_sndr on the 5 samples of the row sndr at tt, with the noise and
       capacitor weights measured at each sample's seed: 58.6 to 58.8 dB in
       the CI run of commit a8e0df5. The first run, before the gate
       capacitors on FN and FP, gave 54.6 to 56.0 dB with 0.87 to 1.02 mV of
       comparator noise (doc/failures.rst)
   * - 11
     - A sampler tau of 60 ns that moves with the signal lags a 10 kHz sine and
       gives HD3 near -65 dBc, which the ideal sampler of the model cannot see.
     - costs SNDR in silicon
     - Wide sampler and bit switches, tau at most 20 ns at mid-rail at tt.
     - ``make record-sine`` on 2026-12-25, a coherent 64-point sine at
       -0.5 dBFS through sampler, both arrays, top switches and multiplexer
       with the comparator as load: HD3 -114 dBc at tt and -87 dBc at ss_cold
       (doc/sampling_records.rst)
   * - S1
     - Top-plate leakage is worst at ff, 105 C and 1.08 V, where the first trial
       with VINP at 1.0 V puts the low plate about 0.09 V above VSS and the off
       top-switch NMOS has almost no reverse bias. The off test-path NMOS sees
       VGS of 0 V with the pin at 0 V.
     - threatens dc_levels at the corners of the range
     - The test path is a T-switch whose middle node is held at VCM while off,
       and the top switch's NMOS is two stacked devices. After three recorded
       attempts (doc/failures.rst) the held-code droop is 0.217 LSB at ff_hot,
       within its 0.25 LSB budget, and 0.538 LSB at ff_hot and 1.08 V, listed
       as unmet. Over a real conversion the plates return to VCM after the
       first decisions, and the codes near both ends of full scale there are
       within 1 LSB.
     - sampling (droop_lsb) and dc_levels at ff_hot with VDDA at 1.08 V, rows
       top_plate_droop_low_supply, dc_levels_low_supply and dc_ends_low_supply
   * - S2
     - A figure printed as a signed difference passes any large negative error
       against a lone maximum.
     - lets testmode_trip, dc_levels and model_match pass wrongly
     - trip_error_mv and max_error_lsb are absolute values. Each measurement
       has a test with a large negative error.
     - tests/test_testmode.py, tests/test_dc_levels.py and
       tests/test_model_params.py (a model code 35 LSB below the transistors)

Review of the first cut
-----------------------

The first cut, which converted on transistors with a schematic comparator, was
reviewed by running CI on a clean clone and reading the netlists and the
comparator's waveforms at tt. Its five findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator spent 140 fJ on the schematic against a 150 fJ row that
       is judged on the drawn comparator, and drawing adds capacitance to
       every node.
     - breaks comparator_energy once drawn
     - The energy was split by group (doc/comparator_records.rst). The weak
       loads, keepers, DECB inverter, CLKI driver and output inverters were
       made smaller and the wire loads left out, which gives 83 fJ on the
       schematic. The layout was redrawn compactly after the first drawing
       spent 267 fJ (doc/failures.rst). The extracted comparator spent
       118.6 fJ at tt, and 140.6 fJ once the gate capacitors on FN and FP
       went in for the model's SNDR.
     - comparator_energy on the extracted comparator in the CI run of commit a8e0df5, and
       ``make record-energy-split``
   * - R2
     - The sampling bench loaded CMPP and CMPN with 20 fF, which leaves the
       input pair's gate current out of the droop.
     - hides part of the droop
     - The bench loads them with the comparator, held in reset, and prints its
       input current: 54 pA at ff_hot with the schematic comparator and 37 pA
       with the extracted one (CI run of a8e0df5), out of the gate into a low
       plate; 34 pA with the trim array (CI run of 187752c).
     - sampling (cmp_input_na) at every corner
   * - R3
     - Top-plate droop of 0.82 LSB at ff_hot and 1.48 LSB at ff_hot and 1.08 V
       against 0.25 LSB.
     - threatens codes near the ends of full scale
     - Three attempts, each recorded in doc/failures.rst: DAC units strapped in
       rows behind 10 Ohm (a charge loss in ngspice), a smaller top switch of
       0.2u stacks, and a smaller multiplexer PMOS. top_plate_droop is met
       (0.217 LSB at ff_hot in the CI run of a8e0df5, 0.189 LSB in that of
       187752c, extracted comparator as load). top_plate_droop_low_supply
       (0.538 and 0.365 LSB in the same two runs) is out of reach by sizing
       and listed as unmet with its analysis.
     - sampling, and the row dc_ends_low_supply, codes near both ends of full
       scale at ff_hot and 1.08 V (1 LSB)
   * - R4
     - ``make`` and ``make test`` needed Python packages installed by hand.
     - costs set-up time on a fresh machine
     - The Makefile makes a virtual environment under build/venv from the
       kit's Python, with the packages of requirements.txt.
     - The CI run of commit a8e0df5, on a clean clone with an empty HOME
   * - R5
     - The whole-converter decks take 4 to 6 minutes each, and the drawn
       comparator and new rows add runs.
     - threatens the 30 minute CI budget
     - Row benches that only record, such as the coherent sine and the offset
       sweeps, run outside CI as make targets. Rows at a single corner stay at
       that corner.
     - the run times of the CI run of commit a8e0df5 in the README (20 minutes 36 seconds in all)

Findings on the converter as built
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - A 0.1 ns step limit read 148.1 fJ; converged, the comparator spent
       about 150.5 fJ.
     - breaks comparator_energy
     - Energy decks at 25 ps with a tight truncation tolerance. Three
       recorded attempts without the NMOS keeper failed other rows; the row
       stays unmet and listed.
     - comparator_energy, comparator_energy_step
   * - R7
     - The documents had CAL pulsed, the first DONE twelve cycles after
       reset, and one lost conversion after any power-up.
     - misleads users
     - CAL held twelve cycles, DONE eleven cycles after reset, conversions
       discarded until VCM settles.
     - a reading of the RTL's sequencer, and the power-up runs in the
       datasheet

Review of the steps beyond the specification
--------------------------------------------

The plan's steps beyond the specification (offset calibration, a leaner
logic, the drawn analog core and a 12-bit variant) were reviewed in the same
way, by reading and hand calculation against the netlists as built. Its five
findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A calibration with SMPB high leaves the pins driving the arrays into top
       plates held only by the top switches, so a 10 kHz full-scale sine on
       the pins puts 0.9 to 2 mV on the comparator during the search.
     - breaks cal_residual in use
     - While calibrating, SMPB is low (sampler open, drivers at mid-code) and
       SMPT high, so SMPT no longer follows SMPB in the logic.
     - logic_bench (SMPB, SMPT, TESTEN and CLKC against the cycle table during
       a calibration), logic_cosim (the same on the co-simulated logic at
       every corner), and the recorded run ``make record-cal-sine``
       (ss_cold at 1.08 V, sample 2, commit b43a543: code 183 with the sine
       on the pins, with the pins held, and from the search on the comparator;
       doc/calibration.rst)
   * - 13
     - One fF on FN moves the trip point by 1.3 to 1.9 mV, not 0.7 mV, so a
       minimum element against its twin steps 0.4 to 0.6 mV and a binary search
       ends anywhere within that. Energy at an end code depends on which side
       loses.
     - breaks cal_residual and trim_step, threatens comparator_energy
     - The sensitivity was measured on the extracted comparator first. Fine
       bits move the difference of two elements, the code has eight bits, a
       final half-step trial rounds to nearest, and the energy is judged at
       both end codes deciding both ways.
     - trim_step at ff_hot, trim_range at ss_cold, trim_monotonic at every
       corner, comparator_energy_trim_ends, cal_residual, and the model's
       residual over 200 samples with noise (``make record-model-residual``,
       doc/model_records.rst)
   * - 14
     - d_cosim's Icarus shim carries at most 32 bits a port, and seven more
       trim lines would make 33 on the output vector, which hangs ngspice.
     - breaks every converter row
     - The trim lines leave the co-simulated logic through a second output
       port of the wrapper.
     - logic_cosim checks every trim line against the cycle table, through a
       calibration whose code carries through every bit, and fails on a line
       stuck low or high. The 12-bit width is not built yet, so its check is
       not there.
   * - 15
     - A whole-converter calibration for each of nine samples and three
       calibrated level runs would add about 70 CPU-minutes to CI.
     - breaks the 30-minute CI aim
     - cal_residual runs the search on the comparator with the co-simulated
       logic, the whole converter calibrates once at tt (cal_converter), and
       dc_levels_calibrated preloads the code found on the comparator. At tt
       the same run converts the levels and calibrates the model, so the
       search runs once a sample.
     - not covered: the .ci/run of 1bb9297 took 105.1 minutes on this
       machine (the run times in the README), so the 30 minute aim is
       missed and stands in signoff/pending as ci_run_time
   * - 16
     - Gating DOUT and the calibration registers still leaves about 26 sinks
       clocked every cycle, so the logic power stays near 1.3 uW, not the
       0.7 uW planned.
     - breaks the logic power budget
     - The calibration registers are clock-gated now (1.64 uW at tt with the
       calibration logic in, against 2.30 uW without the gate, both from
       earlier runs of the power bench with trapezoidal integration and the
       flow's gates on transistors, doc/failures.rst; 1.61 uW in the CI run
       of 187752c, with gear integration). The split of
       the logic power by group and the cut to 0.8 uW come with the leaner
       conversion control, which is not built yet.
     - not covered yet: the logic power split, before and after, is the part
       that will cover it, and it stands in signoff/pending
