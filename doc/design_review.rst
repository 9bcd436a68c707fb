Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked from the requirements and the plan alone, by reading and hand
calculation. A second reading of the plan added the cases S1 and S2. Each row
gives the failing case, how much it matters, the fix now in the design, and the
bench or run that covers it. Where no bench covers a row yet, the row says so
and names the part that will. The measured figures in the table come from the
schematic, in the run named in the README's results (``make test`` in a clean
clone of commit e5f7e33).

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
     - comparator_energy (evaluations per pulse at 1 mV, 10 mV and 0.5 V must
       be exactly one), comparator_delay (polarity at +-1 mV and +-0.2 mV)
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
     - testmode_change (whole converter at tt), the logic's Icarus testbench
   * - 4
     - Pins at 0.5 V in test mode shift the comparator's offset by 1 to 1.7 mV
       against its common mode of VDDA/2 in conversion.
     - breaks testmode_trip
     - Test-mode pins are driven around VDDA/2, and the comparator's reference
       deck uses the same common mode and source impedance.
     - testmode at every corner, 3 samples each. The recorded sweep of offset
       against common mode at ff_hot is not run yet.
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
       in triode sets 10 to 12 uA instead, and the decision at 1 mV takes about
       8 ns at ss_cold.
     - comparator_delay at ss_cold, 0 and 105 C
   * - 7
     - Minimum-size latch NMOS and FN/FP loads add 3 to 4 mV of offset after the
       preamp gain.
     - costs margin on offset_sigma
     - Latch NMOS and FN/FP loads at least 0.25 um2 each.
     - comparator_offset on 30 seeds. The split of sigma by device group is
       not run yet.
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
     - the run times in the README. A 90 us converter run takes about 6
       minutes on one thread at reltol=1e-4, over the 5 minute target; a
       looser tolerance stalled at ss_cold.
   * - 10
     - The SNDR budget used the MSB DNL sigma and 0.6 mV of noise, which add to
       56.4 dB rather than 58 dB.
     - costs margin on SNDR
     - Mismatch term taken as the rms error over codes, comparator noise at tt
       at most 0.5 mV.
     - not yet covered: model_sndr on 5 seeds comes with the model
   * - 11
     - A sampler tau of 60 ns that moves with the signal lags a 10 kHz sine and
       gives HD3 near -65 dBc, which the ideal sampler of the model cannot see.
     - costs SNDR in silicon
     - Wide sampler and bit switches, tau at most 20 ns at mid-rail at tt.
     - not yet covered: the recorded coherent-sine run of sampler and DAC at tt
       and ss_cold
   * - S1
     - Top-plate leakage is worst at ff, 105 C and 1.08 V, where the first trial
       with VINP at 1.0 V puts TOPP near 0.04 V and the off top-switch NMOS has
       almost no reverse bias. The off test-path NMOS sees VGS of 0 V with the
       pin at 0 V.
     - threatens dc_levels at the corners of the range
     - The test path is a T-switch whose middle node is held at VCM while off,
       and the top switch's NMOS is two stacked devices. The held-code droop is
       still 0.82 LSB at ff_hot and 1.48 LSB at ff_hot and 1.08 V against a
       budget of 0.25 LSB, and is listed as unmet. Over a real conversion the
       plates return to VCM after the first decisions, and dc_levels converts
       with no error at ff_hot at both supplies.
     - sampling (droop_lsb) and dc_levels at ff_hot with VDDA at 1.08 V, rows
       top_plate_droop_low_supply and dc_levels_low_supply
   * - S2
     - A figure printed as a signed difference passes any large negative error
       against a lone maximum.
     - lets testmode_trip, dc_levels and model_match pass wrongly
     - trip_error_mv and max_error_lsb are absolute values. Each measurement
       has a test with a large negative error.
     - tests/test_testmode.py, tests/test_dc_levels.py. model_match comes with
       the model.
