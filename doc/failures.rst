Design failures
===============

Each entry is a failure met while building PLETA, with its cause and the fix.
The figures come from single-bench runs with ``signoff sim`` or from reduced
scratch decks made from the same netlists, at the corner named, on the
schematic unless the extracted comparator is named. The entries on the
comparator layout come from ``make layout`` and ``signoff sim`` on the
extracted netlist of each version of the drawing, on 2026-12-25.

Whole converter
---------------

Operating point of the whole converter
   The first transient of the joined converter stopped at the operating point
   with NaN on every comparator and top-plate node. ngspice solves the
   operating point with every XSPICE bridge output low, so the sampling
   switches were open, the DAC plates floated and the matrix was singular.
   The d_cosim wrapper now carries SMPB and SMPT inverted, so that all low is
   the reset state (sampling, top plates at VCM), and the operating point
   converges with no shunt resistors.

First conversion after start-up off by 3 LSB
   Before that fix, an ``rshunt`` option made the operating point converge, but
   with the switches open VCM started at 0.48 V rather than 0.6 V and crept
   back with the divider's time constant of about 16 us. The comparator's
   offset moved with its common mode, so the first conversion of 0 V read 514
   where later ones read 511, and every other level showed -3 LSB. The shunts
   also leaked 1.6 LSB from a held top plate, because every unit capacitor adds
   a node to the top plate. With the operating point in the reset state VCM
   starts at mid-supply, and the first conversion reads 511.

Loose tolerance in the converter decks
   A relative tolerance of 1e-3 halved the run time of a converter deck and
   gave the same codes at tt, but at ss_cold the transient stopped with a
   timestep too small on the comparator's FN node at 73 us, and the test-mode
   reference deck moved by 1 to 4 mV with the source impedance. Every deck runs
   at reltol=1e-4. A 20 ns limit on the time step in quiet stretches, in place
   of 5 ns, gives the same codes in less time.

Stall on FN at ss_cold
   With the 200 fF test-path capacitors in place, dc_levels at ss_cold stopped
   at 25.5 us with a timestep too small on FN even at reltol=1e-4. It happened
   about 17 ns into a decision, where the falling LN has reached FN and the
   latch NMOS between them has almost no drain-source voltage, while the
   decided latch is about to stop the internal clock. Trapezoidal integration
   and looser or tighter tolerances only moved the stall (reltol=1e-5 passed
   but takes three times as long). The wire load on FN and FP went from 2 to
   5 fF, closer to what routing the pair's drains will add, and the runs at
   every corner and sample have passed since. The extra capacitance costs about 5 fJ
   a decision (140 fJ) and lowers the noise estimate from 0.59 to 0.43 LSB.
   The wire loads are gone now that the comparator is drawn. Without them
   dc_levels at ss_cold converted on the schematic comparator (one run and
   three mismatch samples), and with the drawn comparator, whose FN and FP
   carry 3.4 fF of wiring each, every bench at every corner and sample of the
   CI run of commit f6dafd6 ran without a stall.

Logic in ngspice
----------------

The d_cosim vector limit
   d_cosim's Icarus shim carries at most 32 bits on a port. With 33 bits
   ngspice hung and with 35 every output stayed low. DN is left out of the
   co-simulated vector and made by a kit inverter from DP, so the output vector
   is 26 bits.

A missing .vvp only warns
   When the .vvp can't be opened, ngspice warns about mismatched input counts
   and runs on with every output low. The logic smoke bench checks levels in
   every cycle, and every converter measurement fails when it finds no DONE
   pulse or the wrong number of conversions.

X from a concatenation in Icarus
   Icarus 13 returns 1 for ``$isunknown`` of a concatenation even when every
   bit is known, so the reset check failed on a clean design. The testbench
   assigns the outputs to one 36-bit vector and tests that.

Edge race in the logic testbench
   The stimulus and the testbench's cycle counter both woke on the same rising
   edge, so whichever ran first decided the count. The testbench steps 1 ns past
   the edge before it reads the count.

Reset at time zero in Icarus
   An RST_N that starts low through its declaration gives the flops no edge,
   so every output stayed X. The testbench starts RST_N at X and drives it low
   at 0.2 ns.

Sampling path
-------------

Bench schedule overlap
   The short-track measurement of the sampling bench was taken after the next
   tracking phase had begun and read 61 LSB at ss_cold. The schedule now ends
   every measurement before the next track.

Gate tunnelling of a MOS load
   A grounded-gate MOS as the comparator's input load on the sampling bench
   drew 4 to 5 nA of gate tunnelling current at ff_hot, 9 LSB of droop, and its
   voltage-dependent capacitance bent the DAC transfer by 0.47 LSB. The bench
   then loaded CMPP and CMPN with 20 fF, which left out the input pair's own
   gate current. It now loads them with the comparator held in reset, whose
   gate current into a low plate is 54 pA at ff_hot (sampling bench).

Charge lost from a node of 1024 capacitors
   With all 1024 units of an array on the plate node, each behind the kit's
   55 mOhm, ngspice lost charge from the floating plate at a rate set by the
   time step. A scratch deck with only the units on a plate at 1.1 V drifted
   2 mV in 8 us with 10 ns steps and 0.4 mV with 2 ns, and one unit of the same
   area did not drift. Tolerances made no difference. The units now sit in
   rows of 16, each row behind 10 Ohm of strap, and drift under 20 uV. This
   was the first of three attempts at the top-plate droop (sampling bench,
   comparator as load): 0.931 to 0.418 LSB at ff_hot, and 1.588 to 1.073 LSB
   at ff_hot with VDDA at 1.08 V.

Top-switch leakage at the fast corner
   With VDDA at 1.08 V the low plate sits 0.09 V above VSS, so the off NMOS of
   the top switch has almost no reverse bias, and the 4u/0.13u stack put
   328 pA into it, three quarters of all the plate's leakage. On this kit a
   0.2u NMOS conducts 4.7 times better than a 0.13u one at ss_cold and leaks
   2.8 times more, so the best ratio is at 0.2 to 0.3u. The second attempt made
   the stacks 1u/0.2u, the PMOS 0.6u/0.5u and the VCM dummy 1u/0.2u. The stack
   now leaks 164 pA, and the droop fell to 0.303 LSB at ff_hot and 0.618 LSB at
   ff_hot and 1.08 V. Settling at ss_cold went from 0.0006 to 0.016 LSB.

Well junctions of the multiplexer PMOS
   Both diffusions of the top-plate PMOS of the test multiplexer sit on the
   plate, and their n-well junctions put 31 to 35 pA into a low plate at
   ff_hot. The third attempt halved it to 0.3u/0.2u, which gives 0.2496 LSB at
   ff_hot (met, with no margin) and 0.574 LSB at ff_hot and 1.08 V (unmet),
   with the schematic comparator as load. With the drawn comparator the CI run
   of commit f6dafd6 gives 0.217 and 0.538 LSB. At
   0.3u/0.13u it leaked the same but the DAC error at ss_cold rose to
   0.112 LSB, and 0.3u/0.3u gave 0.259 LSB of droop. Sizing cannot reach the
   low-supply row: without any top-switch leakage the other devices still put
   about 70 pA on the plates, which leaves 65 pA of the 135 pA budget. The
   top switch now takes 228 pA and can give up at most about a quarter of its
   conductance before settling at ss_cold runs out. The row stays unmet, and
   dc_ends shows the codes near both ends of full scale there (1 LSB).

VCM step at the sampling instant
   The stacked top switch raised the VCM step at the sampling instant to
   0.27 LSB. A 4u NMOS dummy on VCM, driven by SMPT_N, brought it to 0.01 to
   0.04 LSB.

Break before make in the test multiplexer
   Delay inverters with L=1u gave only 0.3 ns between one path opening and the
   other closing.

Comparator
----------

The input pair is not in weak inversion
   The plan sized the tail from a pair in weak inversion at VGS 0.54 V at
   ss_cold. In sg13_lv V_TN is about 0.35 V there, so the 6.8/0.5 pair carries
   about 90 uA, FN and FP collapsed in 0.5 ns and both cross-coupled loads
   conducted until the self-reset, 194 fJ a decision at tt. A narrow long tail
   (0.15/1) in triode now sets I_T to 10 to 12 uA at every corner. The decision
   at 1 mV still takes 8.7 ns at ss_cold.

Wrong polarity at +1 mV with a weak tail
   In a source-driven latch the falling LN dumps its charge into FN and lifts
   the winning side. With strong 0.5/0.5 cross-coupled loads and a few uA of
   tail the preamp then regenerated the wrong way. Weaker loads (0.3/1) and a
   larger tail current fixed it, with no wrong decision at +-1 mV and +-0.2 mV
   at any corner run.

Decided detectors that never fired
   Once the tail limits the current, the winning latch output only falls to the
   tail node, about 0.25 V at ss_cold and 0.5 V at ff_hot, so detectors
   tripping near 0.3 V never fired. Each detector is now a PMOS with its source
   on one latch output and its gate on the other. It conducts only when the
   outputs have split by more than V_TP, so a common-mode dip cannot set it.
   The NMOS keeper of the decided latch had to shrink to 0.15/4, because at
   0.15/1 it held DEC at 0.17 V.

Memory of the last decision through the NAND SR latch
   With LN and LP on the grounded-source NMOS of a NAND SR latch, the trip point
   still moved by 0.24 mV with the last decision, because the NAND PMOS gated
   by LN has its drain on Q. LN and LP now drive identical inverters, low at the
   start of every decision, and a NOR SR latch follows. The memory is 0.007 mV.

Comparisons in ngspice control scripts
   In a .control block ``let x = a > b`` redirects output to a file named b,
   and the bisection converged to the search limit. The benches compare with
   ``gt``. Every ``meas`` in the comparator benches ends in ``> /dev/null``,
   because its printed value would be read as a figure.

DAC and test multiplexer
------------------------

No break before make with plain gates on TESTEN and TESTEN_N
   With transmission gates on TESTEN and TESTEN_N, the pin path turned on as
   TESTEN rose while the top-plate path waited for TESTEN_N, so both conducted
   for an inverter delay. Each pin path is now an NMOS on TESTEN in series with
   a PMOS on TESTEN_N, which conducts only once both selects have switched.

A transient check that could not see shoot-through
   Integrating the smaller of the two path currents during the select edges
   gave about 0.3 fC for both a correct and a faulty multiplexer, because
   charging the comparator input masks any shoot-through. Break before make is
   checked instead by a DC sweep over every pair of select levels, which gives
   at most 21 nA from pin to top plate at ff_hot and 1.08 V against 11 uA for
   plain gates.

Pin-path leakage next to the comparator input
   An NMOS next to the comparator input leaked 0.27 nA at ff_hot and 1.08 V
   into a top plate at 0.04 V, and a longer one leaked more. A long PMOS there
   leaks 0.05 to 0.08 nA.

Kickback through the test path
   In test mode the trip point at the pins differed from the comparator's own
   offset by 1.3 to 5.1 mV at tt. When CLKC rises both comparator inputs dip,
   and behind the pin path (a long PMOS, about 800 kOhm) they fell from 0.60 to
   about 0.35 V during the decision. Any imbalance between the two paths turned
   that common-mode dip into a differential error, about 1.5 mV for each kOhm
   of imbalance near 30 kOhm. A 200 fF cap_cmim on each comparator input cuts
   the dip to 19 mV, and the error to at most 0.56 mV. In conversion the
   capacitor sits on the top plate and cuts the comparator's signal by about
   9 %.

Pins switched onto the top plates
   Driving the pins onto the top plates in test mode, with the comparator left
   on the plates, matched the offset but raised the held-code droop at ff_hot
   and 1.08 V from 3.0 to 7.7 LSB. A plate at 0.05 V leaves an off NMOS with
   only 50 mV of reverse bias. Wide devices on a floating node leak through
   their well junctions too, so every device that touches a top plate stays
   small and long.

Settling check with codes the converter never sees
   Code 1023 from an input of 0 V pushed the top plate to 1.39 V, above the
   supply, and the top-switch leakage then looked like a 48 mV settling error.
   The settling checks step through the trial codes that the search produces,
   from 512.

Stall at the start of a long offset deck
   Decks that run many transients in one ngspice session (the offset split)
   stopped with a timestep too small about 3 ns into a transient, before any
   clock edge, twice on FN (schematic) and once on QPS (extracted). The same
   transients started in a fresh session pass. Each transient starts from an
   operating point found by gmin stepping, in which the NOR SR latch sits at
   its metastable point (Q and QB at 0.61 V) and the unclocked TAIL floats at
   0.645 V, and that point depends on the previous run's solution. The cause is
   not fully pinned down. The split decks now move only thresholds and current
   factors, which did not stall, and leave out the width and length draws.

Noise estimate without the wire loads
   With the 5 fF wire loads gone from FN and FP, the noise estimate on the
   schematic rose from 0.43 to 0.81 LSB at tt and 105 C, because the preamp
   integrates for a shorter time (T_OD 1.2 ns). The drawn comparator brings its
   own wiring back: 0.25 LSB on the first drawing with 15 fF on FN and FP, and
   0.51 LSB on the compact one (comparator_noise on the extracted netlist).

A trip error too small for the unit check
   testmode_trip came out at 0.0078 mV in one run at ss_cold, under a
   thirty-second of its 1 mV limit, and signoff took it for a figure that lacks
   its unit prefix and reported it as not measured. The testmode bench now lists
   trip_error_mv under as_printed.

Comparator layout
-----------------

Dummy gates that stayed in LVS
   Dummies at the ends of the input-pair rows, sharing the end diffusion
   strip, either stayed in the extracted netlist as devices with their gate on
   VSS or put their gate capacitance on TAIL. Each dummy now stands on its own
   diffusion with gate, source and drain on VSS, so LVS drops it as a shorted
   dummy.

Buried layer too close under a wide well (NBL.b)
   Each ntap1 draws its own buried layer, and the DRC deck derives another under
   a wide n-well. Where the well ended just past the PMOS actives, the two came
   closer than NBL.b allows. The well now reaches 1.3 um past the actives, and
   PMOS rows stacked on one another share one well and its ties.

Systematic offset from the pair's placement
   The first cross-quad read ABBA and BAAB, with routing that was not mirrored.
   FN then sat on the end strips of one row and FP on those of the other, and
   the extracted comparator had -10 mV of systematic offset at tt. One
   femtofarad more on FN than on FP moves the offset by about 5.5 mV. The rows
   now read AABB and BBAA and the whole cell is drawn as a mirror image, which
   leaves 0.10 mV.

Wiring energy of a channel-routed comparator
   The first drawing, eight rows with routing channels between them and
   21 x 51 um in all, spent 267 fJ a decision at tt against 83 fJ on the
   schematic (comparator_energy on the extracted netlist). Every source and
   drain strip rose to a channel track, the supplies ran on full-width tracks,
   and tracks 0.56 um apart coupled heavily, which gave 139 fF of wiring,
   nearly all of it on nodes that switch once a decision (CLKI 21.6 fF, LN and
   LP 17.8 fF each, FN and FP 15.1 fF each, TAIL 12.2 fF). Moving the supplies
   onto rails inside the rows only reached 229 fJ. The comparator is now drawn
   by hand about its axis, with shared diffusions, shared poly columns for the
   NMOS and PMOS of a gate and short Metal1 wiring: 35 fF of wiring, 13.6 x
   21.4 um and 119 fJ.

LN picking up capacitance from the PMOS row
   With the LN crossing 0.34 um below the latch PMOS row, extraction gave LN
   0.95 fF more than LP, mostly to VDDA through the well. Raising the PMOS row
   to leave 1.14 um brought the difference to 0.04 fF.

LN and LP side by side
   As two parallel Metal2 tracks 0.41 um apart, the latch crossings coupled LN
   to LP by 2.1 fF. Each crossing now runs in Metal2 on one side of the axis
   and in Metal3 on the other, which cut LN and LP from 5.05 to 4.15 fF each
   and the energy from 131 to 126.5 fJ.

DEC and DECB on neighbouring levels
   DEC and DECB swing against each other, so the 1.9 fF between them cost
   about twice its value in energy. Another wiring level between them took the
   energy from 139 to 131 fJ.

Systematic offset from the crossing levels
   With FN on the lower level at both the pair and the load crossings, CLKI
   coupled 0.036 fF more onto FN than onto FP, and the extracted comparator had
   +0.42 mV of offset. The energy bench decides at +1 mV, so that offset also
   cost 2 to 5 fJ. FN now takes the upper level at the load crossing, which
   leaves +0.015 mV.

A planted fault that the new drawing hid
   The redrawn script first wired the pair's drain strips by position, so the
   planted quad-drain bug no longer changed the connectivity. Each drain strip
   is now wired by its net, and LVS catches the bug again.

A planted fault that the drawing no longer carried
   The planted fault that clears the decided latch on CLKC patched only the
   schematic. Once the converter benches ran the extracted comparator, the
   patched line no longer reached them, and the row would have failed only
   because the schematic and the GDS no longer matched in LVS. The patch now
   changes the layout script too, so that the gate of XMCLR is drawn on CLKC,
   and the fault rebuilds the layout before the benches run. With the patch
   applied in a scratch copy, the extracted comparator evaluated up to 1000
   times a CLKC pulse and spent 15.8 pJ at tt (comparator_energy).

Open nets drawn for a size the script was not drawn for
   While a fault was chosen, the cross-coupled loads were given l=0.2u in a
   scratch copy. The layout script drew them without an error, but the gate
   connections no longer reached the shorter devices, and LVS found FN and FP
   open (24 nets in the layout against 22). A tail ten times wider gave a
   drawing whose extracted nets no longer matched either. The script places
   the small devices by hand and checks only the devices that share a
   diffusion, so a resize far from the drawn sizes must be followed by a look
   at the drawing. LVS in signoff/pleta_comparator.toml fails on such a
   drawing, and so does every comparator row of signoff/pleta.toml, whose
   extraction no longer matches the schematic.

Offset from the gate capacitors' wiring
   The gate capacitors on FN and FP (see Model and SNDR below) are the lower
   quad row's end devices. In the first drawing each gate rose in poly to the
   level of its own net, so FN's riser was 0.45 um longer. FN carried 0.08 fF
   more than FP in the extraction, and the drawn comparator had 0.17 to 0.25 mV
   of systematic offset, so one decision at +-0.2 mV at ss_cold and 105 C went
   the wrong way (comparator_delay). Both gates are now contacted at the lower
   level and rise in Metal1 to the upper one, and a 0.46 um Metal2 stub on FP
   takes the remaining 0.04 fF. The two nets then carry 4.25 fF each and the
   offset is 0.07 mV at tt and 0.10 mV at ss_cold and 105 C, with no wrong
   decision at +-0.2 mV.

Model and SNDR
--------------

SNDR under 55 dB on one sample
   The first model_sndr run on the five samples at tt gave 54.6 to 56.0 dB,
   with sample 4 under the row. The comparator noise estimate at tt was 0.87
   to 1.02 mV at its input, about half a LSB, against the 0.5 mV of the plan's
   SNDR budget, and it dominated the quantisation noise. The preamp integrates
   on little more than the pair's drains, so T_OD was only 1.2 ns at tt
   (schematic) and the noise bandwidth wide. A one-finger NMOS gate capacitor
   on each of FN and FP (1.7u/0.5u, source, drain and bulk on VSS) doubles the
   integration time. On the schematic it lowered the estimate at 105 C from
   0.81 to 0.35 LSB for 22 fJ more a decision, and 1u/1u gave 0.30 LSB but
   109 fJ. Drawn, the estimate fell from 0.51 to 0.27 LSB and the energy rose
   from 119 to 141 fJ, under the 150 fJ row. The noise at tt is now 0.46 to
   0.48 mV and model_sndr gives 58.6 to 58.8 dB on the same five samples.

DAC weights read with the plates far from VCM
   The first DAC deck of the model's parameters toggled each bit in turn from
   mid-code, so bit 9 swung the top plates to about 0.15 V and 1.05 V. At tt
   without mismatch it read the MSB half a LSB light on P and half a LSB heavy
   on N, and the dummies as 3.4 fF and 0.6 fF, because the junction
   capacitance on the top plates depends on their voltage. Each bit now gets a
   sample of its own, at an input that puts the plates half its step either
   side of VCM, where a conversion decides. The dummies then read 1.9 and
   2.2 fF, and the two MSBs agree within 0.07 LSB.

Model noise in the transistor comparison
   model_match first gave 1 LSB at -0.375 V (model 320, transistors 319),
   because the model drew 0.88 mV of comparator noise while ngspice's devices
   are silent in a transient. The model runs without comparator noise and kT/C
   in model_match, and the codes agree exactly. model_sndr keeps both.

Delay curve below the comparator's offset
   The first delay-curve record started at 0.1 mV. With the gate capacitors
   the drawn comparator has 0.10 mV of systematic offset at ss_cold and 105 C,
   so the +0.1 mV decision went the other way and the record stopped with no
   decision. The curve now starts at 0.3 mV, and the datasheet says why.

Expected codes of the logic bench
   The first Icarus testbench of the logic used its own ideal front end, which
   puts 0 V at code 512. The model and the transistors put it at 511, because
   the trial code 512 leaves the P plate half a LSB high. The logic bench now
   expects the converter's own transfer, floor(VD/LSB + 511.5) clipped to 0 and
   1023, and types the expected codes out.

Icarus and array methods
   Icarus 13 stops with a syntax error on ``array.sum() with (...)``. The reset
   test counts its unknown outputs in a loop.

Logic flow
----------

No gating check on CLKC
   OpenSTA infers a clock-gating check only where the gated clock reaches a
   register of the same netlist, and CLKC leaves the logic for the comparator,
   so the first timing report had no gating path at all. The SDC now puts an
   explicit data check on the CLKC gate, setup to the falling CLK edge and hold
   to the rising one. Cells with an inverted input (nor2b, nand2b) are kept out
   of synthesis, because the check assumes that the gate's other input carries
   CLK inverted, and the flow script fails if the check lands on the wrong edge
   or reads an infinite slack.

Setup miss on SMPT
   SMPT is launched by the falling-edge register, and the outputs had been
   budgeted half a period from the rising edge, which gave -1.13 ns of setup
   slack. Each control output now gets a quarter cycle from the edge that
   launches it.

OpenROAD crash in the slack report
   OpenROAD stopped with signal 11 when a report ran inside the loop over the
   timing path ends, which frees them. The script reads slack, pin and edge
   first and reports afterwards.

Timestep too small with the logic as gates
   With the flow's gates on transistors in place of d_cosim, the whole
   converter stopped with a timestep too small at CLK edges, mostly on the SR
   latch nodes of the comparator, between 3 and 8.4 us under every gear-based
   setting tried (shunts of 1e12 to 1e14 Ohm, gmin, iteration limits, step
   limits of 2 and 5 ns, looser tolerances, KLU, a buffer on Q, the routed
   netlist). The power deck now runs trapezoidal integration with a 1e14 Ohm
   shunt on every node, which draws at most 12 fA a node and moves the figures
   by less than 0.001 uW against 1e13 Ohm. A 1e12 Ohm shunt added 0.045 uW to
   VDDA, because the kit's capacitor model puts an internal node on every
   top-plate unit. The bench is sensitive to this setting: trapezoidal
   integration without the shunt stopped at 18.9 us.

Run time of the power bench
   A simulated microsecond of the converter costs about 16 s with the logic as
   gates against 2.6 s with d_cosim, so five conversions would take about 14
   minutes. The bench averages one whole conversion after the first. With the
   behavioural logic every DONE-to-DONE window of the constant input gave the
   same power within 0.00003 uW.

Calibration
-----------

These entries come from the calibration work of 2026-12-26: Icarus runs of
the logic benches, ``signoff sim`` runs of single benches, and scratch decks
made from the run folders' netlists, at the corner and sample named.

A CAL held through reset started a calibration
   The CAL synchroniser was reset low, which the logic took as CAL seen low,
   so a CAL held high through a reset armed and started a new calibration
   (logic_bench, Icarus). The two CAL flip-flops now reset high.

Logic power up by 0.7 uW with the search registers
   The 28 flip-flops that the calibration adds took clock power in every
   cycle, and the logic power at tt rose from 1.59 to 2.30 uW (power bench,
   the flow's gates on transistors). The search registers now run on a clock
   gated by the kit's sg13g2_lgcp_1, enabled only while calibrating, which
   gives 1.64 uW.

Polarity inverters the gate netlist reader did not check
   pleta/gates.py did not check that the inputs of the kit inverters which
   restore the polarity of SMPB, SMPT and now TRIM7 are driven by a gate of
   the synthesised netlist, so a missing output would have gone unnoticed. A
   test caught it, and the reader now fails on an undriven input.

A loose tolerance in the calibration deck
   At reltol=1e-3 the calibration search on the comparator ran in 2.2 rather
   than 5 minutes at tt, but the transient stopped with a timestep too small
   before the half-step trial, so no code was read. The deck stays at the kit's
   reltol=1e-4 like every other deck, and a run whose half-step trial or DONE
   is missing fails.

Kickback sets a different offset behind the multiplexer
   On sample 1 at tt the search on the comparator inside its converter
   surroundings (top switches, multiplexer with its 200 fF reservoirs, the
   arrays' 2.2 pF) ended on code 108, and the comparator's own offset deck
   (1 kOhm and 2.2 pF straight at each input) then read 0.54 mV with that code.
   The same search with the offset deck's surroundings ended on code 104, which
   leaves about 0.02 mV there, so the calibration works and the two
   surroundings disagree by about 4 codes. While the preamp integrates, the
   input pair's gate-drain capacitance kicks CMPP and CMPN by about 10 mV in
   common mode and by 0.4 to 1.7 mV differentially (scratch deck with the
   waveforms saved), because the reservoirs are small and the multiplexer's
   switches hold the arrays' capacitance off for the first nanoseconds. Four
   times wider multiplexer switches moved the code by one step only (107), so
   the switches' resistance is not the main part, and which part is has not
   been isolated. On sample 2 the two
   surroundings agree (code 108, 0.04 mV). The converter converts in the same
   surroundings as the search, so its code is the one that suits conversion.
   On the drawing as built, the residual bench read 0.51 mV on sample 1 (code
   110). The third attempt doubled the reservoirs to about 400 fF (cap_cmim of
   16.3 um a side): the search then ended on code 107 and left 0.10 mV on
   samples 1 and 2 at tt (``signoff sim`` of the calibration bench), so the
   kick, not the switches, set the difference. The pin path then settled too
   slowly for test mode, whose trip error at ss_cold reached 0.98 mV on
   sample 2 against 1 mV. At 300 fF (14.1 um a side) the search leaves 0.25 and
   0.22 mV on samples 1 and 2 at tt, and the test-mode error at ss_cold is at
   most 0.48 mV (both ``signoff sim``), so the reservoirs are now 300 fF. In
   conversion they scale the comparator's signal by about 0.88 rather than
   0.92.

A stopped transient read as a test-mode miss
   With the trim array in the converter, the CI run of commit 1df8601 (stopped
   once its first benches had reported) showed testmode_trip at 2.29 mV at
   ff_hot on sample 2, and the converter was given back the comparator without
   trim for one commit. The miss was the bench's. The comparator deck had
   stopped with a timestep too small on TRIMH's complement line 3 ns into the
   decision at 8.02 us. ngspice exits 0 after that, goes on with the control
   script, and the next resume starts a new transient from time zero in a new
   plot, so the bisection lost its counter and printed the midpoint of its
   first step, -8.0 mV, as the offset. The trip point at the pins, -5.71 mV,
   was sound. Two further runs, with the converter's trim lines driven by
   sg13g2_buf_8 cells and tied to the rails, read 2.27 mV because that
   comparator deck had not changed, and were taken for a kickback effect. The command benches now fail a deck whose log shows a stopped
   analysis or a lost vector (pleta/bench.py), and the two test-mode decks put
   a 1 TOhm shunt on every node, with which the comparator deck runs through,
   reads -5.46 mV, and the trip error is 0.26 mV (``signoff sim`` of testmode,
   all three corners, three samples, worst 0.35 mV at ss_cold).

The power bench stopped on the trim array
   With the trim array, the power bench (trapezoidal integration, 100 TOhm
   shunt) stopped with a timestep too small at the clock edge of 8.43 us.
   Recorded attempts, each a run of the bench's deck at tt: a 1 TOhm shunt
   stopped at the edge of 5.93 us; abstol 1e-11 and vntol 1e-5 at 8.43 us;
   chgtol 1e-16 with 50 iterations a step at 5.93 us, each on TRIMH's
   complement line; a 10 TOhm shunt runs through, with 0.793 uW of analog and
   1.648 uW of logic power. A copy of the kit's models with the NMOS GIDL
   current set to zero stopped the comparator deck above at the same instant,
   so GIDL is not the cause, and the device that fails the Newton iteration
   there has not been found.

More stops on the trim array
   The same stop struck three more decks with the trim array, each time on
   TRIMH's complement line or on FN. The calibration search at ff_hot on
   sample 1 stopped at 143.9 us, after its DONE; the comparator_trim deck at
   ff_hot stopped 6 ns into one trial (code 132, 0.76 mV), and stopped there
   again when every trial was made to start from a fresh operating point after
   a reset, so the stop depends on that trial's bias alone. A copy of the deck
   with that one trial, started the same way, ran through. The search, the
   whole-converter calibration and the comparator_trim deck now carry the
   same 1 TOhm shunt on every node as the test-mode decks.

The model's code missed the transistors'
   model_trim_match allows the model's calibrated code one step from the
   code that the search on the transistors finds on the same sample at tt. On
   the design as built, with 200 fF reservoirs in the multiplexer, the model
   missed by 4 and 2 steps on samples 1 and 2 (``signoff sim`` of the
   calibration bench). The model takes its offset from the offset deck, which
   sees the comparator without the multiplexer, and the search sees it behind
   the multiplexer (the kickback entry above). The third attempt, the 300 fF
   reservoirs of the design, left 1, 2 and 2 steps on samples 1 to 3 in the
   CI run of bf62fbe; the model's code lies above the transistors' on samples
   1 and 3 and below it on sample 2, so no single offset between the two
   surroundings accounts for the difference. The row stays listed.

Per-bit trim weights for the model
   The model takes its trim weights from the two end codes, so it assumes a
   binary array. A second attempt at model_trim_match weighed each bit by its
   own step from the middle code, in a trim deck that bisects eleven codes.
   That deck ran past the bench's 25 minute limit on all three samples at tt
   and gave no code. On sample 1 it had read bits 0 to 4 at 0.10, 0.29, 0.49,
   1.03 and 2.10 mV by then, each within the deck's 0.05 mV resolution of 2**k
   times the 0.130 mV mean step at tt (comparator_trim), so the end codes
   stand and the deck is back to three codes.

The trim deck searched code 0 with TRIMH high
   ngspice's ``vector(n)`` holds 0 to n-1, not zeros, so the first run of the
   trim deck held TRIMH high at code 0 (schematic, tt). The deck now starts
   from ``0 * vector(n)``.

A change of the sum stepped back at a carry
   A bit-2 element on FN alone, with the other fine bits on single lines,
   changed the sum of the capacitance on FN and FP with the code, and the 63
   to 64 carry stepped back by 0.098 mV at ff_hot (schematic). Every bit now
   moves as much capacitance off one side as onto the other.

The first drawing of the trim rows
   Outer spines, long poly bars and a Metal2 strap a row put 14.2 fF of wiring
   on FN against 4.25 fF before, which cut the range at ss_cold to +-5.7 mV
   and raised the energy to 158.8 fJ (extracted). Straight spines over the
   inner gates, on Metal3 and then Metal4, and long-finger elements fixed it.

Short elements weigh less drawn
   With the sizes taken from the schematic the 127 to 128 carry stepped
   0.63 mV at ff_hot on the extracted cell. The sizes now come from each bit's
   weight measured on the extracted cell, after three iterations.

Design rules met while drawing the trim rows
   A Metal1 notch at a via landing, NBL.e, LU.a, vias off grid at odd half
   lengths, NW.d at L=0.72 um and M1.d at the narrower NOR PMOS each failed the
   kit's DRC once and are fixed in the layout script.

Comparator energy above its 130 fJ budget
   The trim array added 9.6 fF of wiring a side on FN and FP against 4.25 fF,
   and the energy at the middle code rose from 140.6 to about 152 fJ at tt on
   an intermediate drawing (extracted). Recorded attempts, each a run of
   comparator_energy at tt: detectors 0.8 to 0.4 um, 155.3 fJ (worse, because
   the self-timed reset comes later); the NAND chain of the internal clock
   0.5 to 0.7 um, 154.3 fJ; the cross-coupled loads at 0.15/3 and 0.15/4,
   151.2 and 151.5 fJ; a Metal4 spine, a tighter row pitch and bit 2 as a
   twin, 149.8 fJ; elements 4 % smaller, 149.2 fJ; smaller SR-latch and clock
   buffer PMOS, 148.1 fJ, the design as built. Detectors of 0.9 to 1.2 um and
   0.15 um reset PMOS could not be drawn clean. The preamp's share rose from
   60 to 66.6 fJ with the array's wiring, and the budget row stayed listed
   with 148.1 fJ until the entry below. All of these figures come from the
   energy deck's 0.1 ns step limit.

Comparator energy over its row once the step converged
   The energy deck ran its transient with a 0.1 ns step limit and ngspice's
   default truncation tolerance, and read 148.1 fJ at tt (CI run of 187752c).
   The same deck on the same extracted netlist read 150.17, 150.64, 150.59
   and 150.57 fJ with step limits of 25, 12.5, 10 and 5 ps (scratch copies of
   a ``signoff sim`` run's deck at tt, 2026-12-27), so the comparator was over
   the specification's 150 fJ and the coarse step had hidden it. The clock
   buffers and the latch switch within a few ps, and with the default
   tolerance the 0.1 ns step passed over part of their supply current. With
   the truncation tolerance at 0.05 the same deck read 150.37 fJ at 0.1 ns and
   150.41 fJ at 50 ps. The energy decks now bound the step at 25 ps with that
   tolerance, and comparator_energy reruns its transient at 12.5 ps and
   prints the change as comparator_energy_step.

   The converged split by group (the split deck at a 20 ps step on the same
   netlist) put 35.9 fJ in the decided latch, 20.5 fJ of it through the
   detectors. The detector had to overpower the latch's NMOS keeper (0.15/2
   on DEC, gate on DECB), so DEC rose 0.92 ns after the latch outputs had
   split by 0.4 VDDA and the internal clock fell 1.36 ns after it, while the
   losing side of the preamp kept drawing the tail current and the keeper's
   long gate loaded DECB. First attempt, the extracted netlist with the keeper
   deleted: 128.9 fJ, and redrawn without it, 127.27 fJ at 25 ps and 127.32 fJ
   at 12.5 ps (``signoff sim`` of comparator_energy). That drawing lost
   decisions at ff_hot (next entry). Second attempt, the detectors narrowed
   from 0.8 to 0.3 um as well: 125.51 fJ at tt, 0.049 fJ from the figure at
   12.5 ps (``signoff sim`` of comparator_energy, 2026-12-27). DEC then rose
   0.60 ns and the internal clock fell 0.92 ns after the split, and the CLKC
   falling edge cost 13.4 fJ against 20.2 fJ (20 ps scratch transients of
   the two netlists), but that drawing lost a decision at ff_hot with
   mismatch (next entry). Third attempt, detectors of 0.2/0.2 um: 127.89 fJ
   at tt, 0.044 fJ from the figure at 12.5 ps, and every decision taken; in
   its ``.ci/run`` (0361882, on this machine) model_trim_match read 3 steps
   on sample 3 against 2 before and cal_converter 2 steps (159 against 157)
   against its limit of 1, and the calibration search of sample 1 at tt, the
   offset run of sample 16, the test-mode decks of sample 3 at tt (gear and
   trap) and the power bench stopped with a timestep too small, on THB or FN. A change that
   worsens model_trim_match is left out, so all three attempts are, and the
   drawing as built keeps the NMOS keeper and the 0.8 um detectors:
   comparator_energy stays unmet and is listed in signoff/pending with its
   figure.

The SR latch missed decisions at ff_hot without the keeper
   Without the NMOS keeper and with 0.8 um detectors, the trim deck at ff_hot
   stopped on its first search (trip point outside +-30 mV at code 128). At
   +-30 mV the latch outputs split fast while the winning one was still near
   0.6 V, a detector set DEC at once, and the self-timed reset pulled LN back
   up while LNB had reached only 0.76 V, so the NOR latch kept its old state.
   The keeper's delay had been giving the SR latch that time. In scratch
   transients at ff_hot, with the input stepped every 200 ns through +-3,
   +-10, +-30 and +-100 mV, the extracted netlist with its detectors resized
   to 0.4, 0.3 and 0.2 um decided every step correctly, and the lowest peak
   of LNB or LPB rose from 0.95 to 1.06 and 1.16 V. A weaker DECB inverter
   (0.15 um, or L = 0.3 um) still lost the +-30 mV steps. The second attempt
   had 0.3 um detectors. Drawn, that cell decided every step of that sequence and of
   one through +-30 mV, +-0.5 V, +-1 mV and +-0.2 mV correctly at tt, ss_cold,
   ff_hot and ff_hot with VDDA at 1.08 V, with LNB or LPB reaching at least
   1.06 V at ff_hot. The evaluations bench counts latch splits and decided
   edges and could not see a lost decision; the trim deck, which reads Q,
   found it.

   The 0.3 um detectors still lost decisions with mismatch drawn. In a
   ``.ci/run`` of 622e87f on this machine the test-mode comparator deck at
   ff_hot, sample 2, read the offset as -32.0 mV and the trip error as
   26.25 mV: at -16 mV LP fell but Q stayed high. In scratch transients of
   that drawing at ff_hot with the kit's mismatch on seeds 1 to 7 (the input
   stepped through 0, -8, -4, -2 mV and back, 50 decisions a seed), the
   lowest peak of LNB or LPB was 0.92 V on seed 2; with 0.15/0.13 detectors
   it fell to 0.86 V and six decisions were lost, with 0.2/0.13 it was 1.05
   to 1.19 V, and with 0.2/0.2 1.19 to 1.25 V on all seven seeds with no
   decision lost: the longer gate makes DEC rise later after the split. The
   third attempt had 0.2/0.2 um detectors (entry above for its outcome).
   Detectors fed from LNB and LPB in place of LN and LP drew 3.5 pJ a
   decision, because DEC then discharged through them after the reset. With
   the keeper, as built, the lowest peak was 1.28 to 1.30 V on seed 2.

The noise bench read DEC high without the keeper
   comparator_noise freezes a copy of the comparator at the instant the latch
   fires and asks .noise for its preamp. Without the NMOS keeper its
   operating point put DEC high, which stopped the internal clock, so the tail
   was off and the estimate read 5942 LSB. Holding DEC of the frozen copy low
   with a source, as it is until the latch splits, read 0.237 LSB at tt and
   105 C on that drawing (``signoff sim``, 2026-12-27), against 0.24 LSB with
   the keeper. The drawing as built has the keeper, and the bench sets DEC
   low with a .nodeset as before.

The power bench stopped again in CI
   In the CI run of bf62fbe the power bench (trapezoidal integration, 10 TOhm
   shunt) stopped with a timestep too small at 9.27 us at tt on the latch node
   QPS of the comparator, so power and logic_power gave no value. Recorded
   attempts, each a copy of that run's deck: a 10 ns step limit stopped at
   5.93 us on TRIMH's complement line; xmu=0.4 at 11.77 us on QPS; trtol=1 at
   5.93 us on the complement line; gear integration ran through in 16.5
   minutes, with 0.782 uW of analog and 1.609 uW of logic power. A 0.1 fF and
   a 0.01 fF capacitor on every node (cshunt) had passed every one of those
   instants when they were ended unfinished at 12.2 and 12.6 us. pleta.power
   now integrates with gear first and runs trap after a stop.

   In a ``.ci/run`` of 622e87f on this machine the gear transient stopped at
   5.93 us on FN and ngspice exited 1 after the stop. pleta.bench read the
   exit status before the log, so the stop was taken for another failure and
   the trap run never started. bench.run_deck now reports a stop in the log
   as the cause even when ngspice exits non-zero, and the test-mode decks,
   one of which stopped in the same run at ss_cold (sample 1, 0.52 us, on
   THB), run again after a stop with trap and then with trap and 0.01 fF on
   every node.

   On the drawing with 0.2/0.2 um detectors, in a ``.ci/run`` of 0361882 on
   this machine, gear and trap both stopped at the clock edge of 11.77 us on
   FN. Copies of that run's deck, each run once: gear with 0.01 fF on every
   node (cshunt) stopped at 9.27 us and trap with it at 19.69 us, both on THB;
   the clock 0.5 ns later stopped at 8.43 us on QPS; a 1 TOhm shunt at
   7.19 us on THB; gear with a 5 ns step limit ran through and read 1.442 uW
   of analog power (VDDA 1.134, VREF 0.308 uW) and 1.622 uW of logic power.
   That VDDA figure is not the converter's: a copy of the run that saved the
   comparator's nodes shows that the decision at 10.52 us, with -0.15 mV at
   the comparator, stayed balanced for its whole CLKC pulse (LN and LP both at
   0.64 V, FN and FP at 0.21 V, DEC low), and drew 6.07 pC from VDDA against
   0.32 pC for the decision before it. The trap run, which stopped later,
   resolved that decision at once and drew 0.34 pC over the same half
   microsecond. Gear with steps of nanoseconds damps the latch's growth, so a
   balanced latch can stay balanced; the excess is about 0.69 uW. That
   drawing was left out (first entry of this group), and pleta.power tries
   gear at the deck's 20 ns step first, which ran through on the drawing as
   built in the CI run of 187752c, then gear with a 5 ns step limit, trap, and
   trap with 0.01 fF on every node. In the ``.ci/run`` of 1bb9297 on this
   machine that gear transient ran past the 25 minute limit of every deck
   (16.5 minutes in the CI run of 187752c), so power gave no value; the power
   bench's transients now have 60 minutes each.

The trim deck stopped at tt in CI
   In the same run one trial of the trim deck at tt (code 31, -12.50 mV)
   stopped 4.3 ns in on TRIMH's complement line despite the 1 TOhm shunt, and
   in the planted-fault run a trial at ff_hot stopped 5.9 ns in on the same
   line, so trim_monotonic gave no value at tt and the fault could not be
   judged. signoff voids a deck run on any stop, so the trim deck now runs as
   a command (pleta.trim) that runs a stopped trial once more with a 0.05 ns
   step limit and fails on a second stop or on a stop without its retry. Run
   alone at tt (``signoff sim``), the same trial stopped at the same instant,
   ran through on its retry, and the deck read a range of 16.53 mV, a largest
   step of 0.168 mV and no backward step.

A coarser step for the trim deck
   To shorten CI, the trim deck was run at ff_hot with a 1 ns step limit in
   place of 0.2 ns, on its first four searches (a copy of a ``signoff sim``
   run's deck, extracted comparator). It ran three times as fast, but the trip
   point moved by 0.06 mV at code 128 and 0.3 mV at code 0, and the 127 to
   128 step read 0.031 mV against 0.065 mV, so the step limit sets the
   accuracy of the 0.01 mV bisection and stays at 0.2 ns. CI took 90.8
   minutes in the run of 187752c, listed as ci_run_time in signoff/pending.

CI past its 120 minutes
   The CI run of 622e87f did not finish within CI's 120 minutes: it was
   ended while signoff ran the planted faults. In a ``.ci/run`` of the same
   commit on this machine the benches of signoff/pleta.toml took 92 minutes
   and the faults another 53, because signoff runs the faults after every
   bench, and the trim-line fault reran the whole trim deck (27 searches,
   about 25 minutes a corner) at all three corners, two at a time, and the
   DAC fault five samples of sndr. The energy decks at their 25 ps step
   limit added about 25 CPU-minutes. The faults are now judged on short
   rows: the trim-line fault on trim_monotonic_high_bits, the same trim
   searches over the carries into bits 7 and 6 alone at tt (nine searches),
   and the DAC fault on dac_transfer, the sampling bench's code steps at
   0 V, which reads 4.77 LSB with the fault at tt (``signoff sim`` of a
   patched copy, 2026-12-27) against 0.25 LSB. The trip-point decks end their
   transient 5 ns after Q is read. The ``.ci/run`` of 1bb9297 on this machine
   took 105.1 minutes: 95 for the benches and 8.7 for the faults.
