PLETA datasheet
===============

PLETA is a 10-bit, 100 kS/s successive-approximation ADC for on-die telemetry
on IHP SG13G2 (sg13_lv devices). It converts a differential input of +-1.0 V
full scale around 0.5 V into an offset-binary code once every twelve cycles of
a 1.2 MHz clock, from one 1.2 V supply (1.08 to 1.32 V) and a 1.0 V reference,
over 0 to 105 C. One LSB is 1.95 mV. The converter draws about 0.8 uW from the
supply and the reference at 100 kS/s, and its logic about 1.6 uW more.

The input is sampled on the bottom plates of two binary-weighted cap_cmim
arrays while their top plates are held at mid-supply. The arrays then switch
between VREF and VSS under the SAR logic, and a double-tail dynamic comparator
with a source-driven latch reads the two top plates once a bit. A test mode
connects the comparator straight to the input pins and clocks it every cycle,
so that its offset can be measured on the tester, and a foreground
calibration started from the CAL pin trims that offset to a fraction of an LSB
through an 8-bit array of gate capacitors in the comparator.

Block diagram
-------------

::

   VINP ──┬─[sampler]── VSP ──[cdac P: 512..1 + dummy]── TOPP ──┬─[testmux]── CMPP ─┐
          │                         │ DN[9:0]                    │                    [comparator]── Q ──┐
   VINN ──┼─[sampler]── VSN ──[cdac N]────────────────── TOPN ──┼─[testmux]── CMPN ─┘      ▲ CLKC      │
          │                         │ DP[9:0]     [topswitch]── VCM ──[vcm]                 │           │
          └──── test path ─────────────────────────────────────────┘                        │           │
   CLK, RST_N, TEST, CAL ─────────[sar logic: SMPB SMPT DP DN CLKC DOUT DONE CMP]────────────┴───────────┘
                                                    └── TRIM[7:0], TRIMH to the comparator, TRIM[7:0] to pins

Pins
----

=============  ============  =====================================================
Pin            Direction     Function
=============  ============  =====================================================
VDDA           supply        1.2 V analog supply, 1.08 to 1.32 V
VDDD           supply        logic supply, the same 1.2 V on its own pin
VSS            ground        common ground and substrate
VREF           input         1.0 V reference, the supply of the bottom-plate drivers
VINP, VINN     analog input  +-1.0 V differential around 0.5 V, each pin within
                             0 to 1.0 V. In test mode, around VDDA/2
CLK            input         1.2 MHz clock
RST_N          input         asynchronous reset, active low
TEST           input         test mode, synchronised inside
CAL            input         starts an offset calibration when held high for
                             twelve cycles
DOUT[9:0]      output        offset-binary code
DONE           output        high for one cycle when DOUT changes
CMP            output        the comparator decision, every cycle in test mode
TRIM[7:0]      output        the comparator's trim code in use, 128 after reset
=============  ============  =====================================================

The inputs should be driven through at most 1 kOhm each, the source impedance
of every bench below. Each input pin charges about 2.2 pF of array while it tracks.

Timing
------

A conversion takes twelve CLK cycles, so DOUT updates at 100 kS/s. Cycle k runs
from rising edge k to the next.

==========  ================================================================
Cycle       Operation
==========  ================================================================
11, 0       The arrays track the input. The top plates open at the falling
            edge in cycle 0, which is the sampling instant.
1 to 10     One trial bit a cycle, from the MSB down. The comparator decides
            in the second half of each cycle (CLKC high), and the logic
            takes its decision at the next rising edge.
10 to 11    The rising edge that starts cycle 11 registers bit 0, loads
            DOUT and raises DONE for one cycle.
==========  ================================================================

DOUT is valid from the rising edge that raises DONE until the same edge twelve
cycles later, so it can be read at the falling edge in DONE's cycle or at the
next rising edge. The sample that DOUT holds was taken 10.5 cycles (8.75 us)
before DONE rises.

The transfer is offset binary. An ideal converter reads 511 at 0 V, because the
code edges lie half an LSB below those of the rounding transfer, and +0.3 V
reads 665. Inputs beyond full scale read 0 or 1023.

RST_N low clears the logic at once, whatever the clock does. The first
conversion starts at the first rising CLK edge after RST_N rises and its DONE
follows eleven cycles later, because the logic waits in cycle 11 during reset.

Test mode
---------

TEST is synchronised by two flip-flops, and the converter enters or leaves
test mode only at the start of cycle 11, so a conversion under way always
finishes on its own top plates, and the first conversion after test mode
samples afresh. In test mode the DAC is held at mid-code, the top-plate
switches stay open, the comparator reads VINP against VINN through the test
multiplexer, it is clocked in every cycle, and CMP shows its decision from the
rising CLK edge after it. DONE stays low. The pins should sit around VDDA/2,
the comparator's common mode in normal operation. A stepped search of the input
for the point where CMP flips gives the comparator's offset within 1 mV.

Offset calibration
------------------

A calibration trims the comparator's offset to a fraction of an LSB, so that
the transfer needs no offset correction. It is started by CAL and runs in
place of conversions:

1. CAL is synchronised and sampled only at the start of cycle 11, after the
   conversion under way has delivered its DONE, so it must stay high for at
   least twelve CLK cycles (10 us at 1.2 MHz). A shorter pulse can be
   missed. CAL must have been low since the last calibration, reset or test
   mode, so holding it high starts one calibration only. It has no effect in
   test mode.
2. For 153 cycles (127.5 us at 1.2 MHz) the sampler is open, the top plates
   are held at VCM, the comparator is clocked every cycle, and DOUT keeps its
   last code. The pins may carry any signal within their range meanwhile.
3. DONE pulses for one cycle at the next cycle 11 and conversions resume with
   a fresh sample. TRIM[7:0] then shows the new code.

From the rising edge of CAL to that DONE takes at most 167 cycles (139 us).
RST_N low stops a calibration and returns the code to 128, the middle, which
leaves the comparator untrimmed. TEST raised during a calibration takes effect
at the cycle 11 that ends it. The code can be read on TRIM[7:0] in production
test, where it also measures the comparator's untrimmed offset: (code - 128)
steps of about 0.13 mV at tt, 0.10 mV at ss_cold and 0.17 mV at ff_hot (the
trim deck on the extracted comparator, CI run of 187752c).

The trimmed offset moves with temperature, because the trim array's step
scales with the preamp's transconductance. In the recorded run ``make
record-cal-temperature`` (tt, three samples calibrated at 27 C, commit
b43a543, doc/calibration.rst) the trimmed offset was at most 0.25 mV at
27 C, 0.40 mV at 0 C and 1.07 mV at 105 C. The sample with the largest
correction (43 codes) moved by 0.85 mV from 27 to 105 C, about 0.011 mV a
degree. Calibrate again after the die temperature has moved by more than
about 25 C since the last calibration, and at power-up where the temperature
is not known.

.. image:: model_residual.png

The offset left after a calibration, on the model over 200 drawn comparator
offsets with comparator noise on, at tt at 27 C and 105 C (``make
record-model-residual``, 2026-12-26, doc/model_records.rst). The worst is
0.31 mV at 27 C and 0.40 mV at 105 C, and none of the 400 calibrations leaves
more than 0.5 mV. The noise, 0.41 and 0.46 mV rms, makes some of the 16-vote
trials go the wrong way, so the residual spreads beyond half a step. The
same run at ff_hot left one of 200 at 0.52 mV. The model's array is exactly
binary, so these residuals leave out the array's own departure from binary
weights, which the transistor rows below include.

Power-up
--------

VCM, the mid-supply level of the top plates, comes from a 4.4 MOhm rhigh
divider with about 15 pF of decoupling, a time constant of about 16 us by hand.
The recorded power-up (``make record-powerup``, transistors with the extracted
comparator, tt, 2026-12-25) ramps VDDA, VDDD, VREF and a +0.3 V input from 0
in 10 us and releases RST_N 1 us after the ramp.

==========  ========  ======  =========
Conversion  DONE      Code    VCM
==========  ========  ======  =========
1           20.93 us  668     0.380 V
2           30.93 us  665     0.457 V
3           40.93 us  665     0.507 V
20          210.9 us  665     0.600 V
==========  ========  ======  =========

The first conversion reads 3 LSB high and every later one the settled code,
although VCM takes far longer to settle (a time constant of about 24 us in
this run, fitted from 30 to 160 us, where the DAC's top plates load the
divider as well). The sampled charge is differential, so the common mode of
the top plates matters only through the comparator's offset.

After this ramp only the first conversion is off. After a faster ramp at the
slow corner the second conversion was off by more than 2 LSB as well. With
every supply and the input ramped in 1 us at ss_cold and RST_N released 1 us
later (the same bench, ``signoff sim`` with tramp=1u on 2026-12-27), the
first two conversions read 768 and 639 and the third the settled 665, with
VCM at 0.38 V. Conversions should therefore be discarded until VCM has
settled, several of its time constants after the supplies.

Characteristics
---------------

Every figure below comes from one run of ``.ci/run`` (``make test``) in a clean
clone of commit 1bb9297 on 2026-12-27, unless the row names a recorded run.
In that run the power bench's transient ran past the 25 minute limit each
deck then had; power and logic_power come from ``signoff sim`` of the power
bench at tt on the next commit, which gives it 60 minutes (2026-12-27). The
drawing is that of the CI run of 187752c, and every row both runs judged
came out the same, apart from the energy rows, whose deck now bounds the
step at 25 ps. The
corners are tt (27 C, 1.2 V), ss_cold (slow devices and passives, 0 C,
1.08 V) and ff_hot (fast, 105 C, 1.32 V), each with VREF at 1.0 V. The Source
column says what was simulated. Extracted means the converter on transistors
with the drawn comparator extracted by Magic (wiring capacitance) and every
other analog block from its schematic with estimated wire loads. Model means
the real-number model of doc/model.rst, with its offset, noise and capacitor
weights taken from block simulations of the extracted converter at the same
corner and sample. Samples are fixed-seed mismatch draws of every transistor,
resistor and capacitor.

Rows of the specification:

.. list-table::
   :header-rows: 1
   :widths: 34 12 22 18 14

   * - Row
     - Limit
     - Figure
     - Where
     - Source
   * - dc_levels, eight DC levels, worst error after the offset at mid-code
     - at most 2 LSB
     - 0 LSB
     - tt, ss_cold, ff_hot
     - extracted
   * - function_typical, the same at typical
     - at most 2 LSB
     - 0 LSB
     - tt
     - extracted
   * - decision_time, comparator at 1 mV
     - at most 100 ns
     - 8.60 ns at 0 C, 9.36 ns at 105 C
     - ss_cold
     - extracted
   * - comparator_energy, per decision at +1 mV, the same decision every
       cycle, trim at the middle code
     - at most 150 fJ
     - 150.4 fJ, unmet
     - tt
     - extracted
   * - offset_sigma, comparator
     - at most 6 mV
     - 3.13 mV, before calibration
     - tt, 30 samples
     - extracted
   * - testmode_trip, test-mode trip less the comparator's offset
     - at most 1 mV
     - 0.48 mV worst
     - tt, ss_cold, ff_hot, 3 samples each
     - extracted
   * - power, VDDA and VREF at 100 kS/s
     - at most 4 uW
     - 0.782 uW (VDDA 0.474, VREF 0.308)
     - tt, input +0.3 V
     - extracted, logic as gates
   * - logic_power, VDDD at 100 kS/s
     - no limit
     - 1.61 uW
     - tt
     - the flow's gates on transistors
   * - sndr, coherent 9.985 kHz sine at -0.5 dBFS, 4096 points
     - at least 55 dB
     - 58.88 dB worst (58.88 to 59.11)
     - tt, 5 samples
     - model
   * - sndr_stretch (stretch row)
     - at least 57 dB
     - 58.88 dB worst
     - tt, 5 samples
     - model
   * - comparator_noise (stretch row), an estimate from .noise
     - at most 0.35 LSB
     - 0.24 LSB (0.47 mV)
     - tt at 105 C
     - extracted
   * - model_match, model codes against the transistors, eight DC inputs
     - at most 1 LSB
     - 0 LSB
     - tt
     - model and extracted
   * - logic_bench, failures of the self-checking bench
     - 0
     - 0 of 34202 checks
     - no corner
     - RTL around the model
   * - logic_reset, outputs unknown after reset
     - 0
     - 0
     - no corner
     - RTL around the model
   * - flow_route, routing violations
     - 0
     - 0
     - stock flow
     - routed gates
   * - flow_setup_slow, flow_hold_slow, with a 5 % derate
     - at least 0 ns
     - 207.00 ns, 0.379 ns
     - slow Liberty (1.08 V, 125 C)
     - routed gates
   * - flow_setup_fast, flow_hold_fast, with a 5 % derate
     - at least 0 ns
     - 207.71 ns, 0.102 ns
     - fast Liberty (1.32 V, -40 C)
     - routed gates

comparator_energy is not met: the comparator spends 150.4 fJ a decision at tt
against 150 fJ. The figure of 148.1 fJ given before came from a 0.1 ns step
limit in the energy deck, which passed over part of the supply current; the
deck now bounds the step at 25 ps. Three recorded attempts at a lower energy
lost decisions at ff_hot or moved the calibration rows (doc/failures.rst). A
decision that changes Q costs more, because the SR latch and Q's load switch.

Rows of our own:

.. list-table::
   :header-rows: 1
   :widths: 34 12 22 18 14

   * - Row
     - Limit
     - Figure
     - Where
     - Source
   * - cal_residual, offset with the code that the co-simulated logic found
     - at most 0.5 mV
     - 0.25, 0.22, 0.10 (tt); 0.28, 0.13, 0.04 (ss_cold); 0.16, 0.10,
       0.04 mV (ff_hot)
     - 3 samples a corner
     - extracted
   * - cal_converter, the whole converter's code from CAL against the search
     - within 1 step
     - 1 (172 against 171)
     - tt, sample 2
     - extracted
   * - dc_levels_calibrated, eight levels with the calibrated code, no
       offset removed
     - at most 1 LSB
     - 1 LSB, each level one LSB low as for a perfect converter
     - tt, 3 samples
     - extracted
   * - model_trim_match, the model's calibrated code against the
       transistors'
     - within 1 step
     - 1, 2 and 2 steps, unmet
     - tt, 3 samples
     - model and extracted
   * - trim_range, shift to code 0 and to code 255, the smaller
     - at least 12 mV
     - 12.45 mV
     - ss_cold
     - extracted comparator
   * - trim_step, largest step across the carry into every bit
     - at most 0.2 mV
     - 0.186 mV
     - ff_hot
     - extracted comparator
   * - trim_step_mean, from code 0 to code 255
     - at most 0.2 mV
     - 0.171 mV
     - ff_hot
     - extracted comparator
   * - trim_monotonic, backward steps across the carries
     - 0
     - 0
     - tt, ss_cold, ff_hot
     - extracted comparator
   * - trim_monotonic_high_bits, the same over the carries into bits 7 and
       6 alone
     - 0
     - 0
     - tt
     - extracted comparator
   * - comparator_energy_trim_ends, codes 0 and 255 at +-1 mV
     - at most 150 fJ
     - 151.6 fJ, unmet
     - tt
     - extracted comparator
   * - comparator_energy_budget, at the middle code
     - at most 130 fJ
     - 150.4 fJ, unmet
     - tt
     - extracted
   * - comparator_energy_step, change of the energy when the step limit is
       halved from 25 to 12.5 ps
     - at most 0.2 fJ
     - 0.061 fJ
     - tt
     - extracted
   * - dc_levels_mismatch, eight DC levels with mismatch drawn
     - at most 2 LSB
     - 0 LSB
     - tt, 3 samples
     - extracted
   * - dc_levels_low_supply, eight DC levels
     - at most 2 LSB
     - 0 LSB
     - ff_hot at 1.08 V
     - extracted
   * - dc_ends_low_supply, 0 V, +-0.96 V and +-0.99 V
     - at most 2 LSB
     - 1 LSB (codes 511, 1002, 19, 1018, 4)
     - ff_hot at 1.08 V
     - extracted
   * - sampling_settling, full-scale step and 1.25 us of tracking
     - at most 0.25 LSB
     - 0.048 LSB worst
     - tt, ss_cold, ff_hot
     - extracted comparator as load
   * - dac_transfer, top-plate difference against the ideal, after gain
     - at most 0.25 LSB
     - 0.105 LSB worst
     - tt, ss_cold, ff_hot
     - extracted comparator as load
   * - top_plate_droop, first trial code held for 8 us
     - at most 0.25 LSB
     - 0.030, 0.009, 0.189 LSB
     - tt, ss_cold, ff_hot
     - extracted comparator as load
   * - top_plate_droop_low_supply
     - at most 0.25 LSB
     - 0.365 LSB, unmet
     - ff_hot at 1.08 V
     - extracted comparator as load
   * - comparator_single_evaluation, evaluations a CLKC pulse
     - exactly 1
     - 1
     - tt, ss_cold, ff_hot
     - extracted
   * - comparator_polarity, wrong decisions at +-1 mV and +-0.2 mV
     - 0
     - 0
     - ss_cold at 0 and 105 C
     - extracted
   * - comparator_memory, trip after +50 mV less after -50 mV
     - at most 0.1 mV
     - 0 mV
     - tt
     - extracted
   * - testmode_change_codes, TEST raised in cycle 2 at +0.3 V
     - at most 1 LSB
     - 0 LSB
     - tt
     - extracted
   * - testmode_change_span, TESTEN high for TEST held across one cycle 11
     - 12 cycles
     - 12 cycles
     - tt
     - extracted
   * - logic_cosim, co-simulated logic against its cycle table, two
       conversions and a calibration
     - 0 errors
     - 0
     - tt, ss_cold, ff_hot
     - extracted
   * - flow_gating, CLKC gating check (setup, hold)
     - at least 0 ns
     - 415.6 ns, 0.617 ns (slow); 416.1 ns, 0.210 ns (fast)
     - both Liberty corners
     - routed gates

The drawn comparator alone (signoff/pleta_comparator.toml, same run) passes
the kit's DRC deck and LVS (88 devices, 16 ports) and decides at 1 mV in
5.34 ns at tt, 8.57 ns at ss_cold and 4.48 ns at ff_hot. At ff_hot the comparator's
gates draw 34 pA from a held top plate (sampling bench), which is part of the
droop above.

Main curves
-----------

.. image:: comparator_delay.png

The comparator's delay from CLKC to Q against its input at ss_cold, 1.08 V,
on the extracted netlist, with 1 kOhm sources and the top-plate capacitance
(``make record-delay-curve``, 2026-12-25). Below 10 mV the delay grows by
about 1 ns a decade of input. The curve was recorded before the trim array
was added, so it runs below the table's figures. Below about 0.2 mV the comparator's systematic offset, 0.10 mV at
105 C (comparator_offset without mismatch, ``signoff sim`` on the same day),
sets the sign, so the curve starts at 0.3 mV.

.. image:: model_spectrum.png

The model's spectrum for the sine of the sndr row at tt without mismatch,
59.0 dB SNDR and 83.5 dB SFDR (``make record-model-spectrum``, 2026-12-25).
On the five samples the SNDR is 58.6 to 58.8 dB and the SFDR 76 to 83 dB. The
floor is the comparator noise, 0.47 mV rms at the top plates.

.. image:: model_linearity.png

The model's DNL and INL by a code-density test of 262144 conversions at tt
without mismatch (``make record-model-linearity``, 2026-12-25): worst DNL
0.15 LSB and INL 0.11 LSB, and no missing code. Over the five samples the worst
DNL is 0.34 LSB and the worst INL 0.26 LSB, at the major carries of bits 9 and
8 (doc/model_records.rst).

.. image:: pleta_comparator_layout.png

The comparator as drawn by layout/pleta_comparator.py (doc/layout.rst).

Area
----

Only the comparator is drawn, 14.19 um by 45.22 um with its trim array
(641.4 um2 by signoff's count). The rest of the macro is estimated from its
schematics and the flow run of the CI run above. The estimate assumes a pitch
of 2.5 um for each DAC unit, with its Metal5 bottom plate, strap and spacing,
and 60 % utilisation for the logic.

===================================  =============  ========================================
Block                                Area (um2)     Basis
===================================  =============  ========================================
Comparator with its trim array       640            drawn
DAC arrays, 2 x 1025 units           12,800         1.14 um cap_cmim at a 2.5 um pitch
Bit switches and drivers             600            estimate from the device sizes
VCM decoupling, 4 x 50 um cap_cmim   10,400         capacitors with 1 um margins
VCM divider (rhigh)                  300            two 45 um resistors with bends
Test-path capacitors                 500            two 14.1 um cap_cmim with 1 um margins
Sampler, top switches, multiplexer   300            estimate from the device sizes
Logic                                9,700          5,808 um2 of cells (stock flow) at 60 %
Total                                about 35,000   0.035 mm2, before routing between blocks
===================================  =============  ========================================

The logic's cells grew from 3,335 to 5,808 um2 with the calibration's search
registers, trim code and clock gate (60 flip-flops against 32).

Not yet met
-----------

One row of the specification and four rows of our own are missed, and each
is listed in signoff/pending with its best figure after three recorded
attempts (doc/failures.rst):

- comparator_energy: 150.4 fJ a decision at tt against 150 fJ, with the decided
  latch's NMOS keeper. Without the keeper the comparator spent 125 to 128 fJ,
  but lost decisions at ff_hot or moved the calibration rows. Our own
  comparator_energy_budget (130 fJ) and comparator_energy_trim_ends (151.6 fJ
  at the end codes, against 150 fJ) miss for the same reason.

- top_plate_droop_low_supply: with VDDA at 1.08 V at the fast corner and
  105 C, a held top plate droops by 0.365 LSB over a conversion against 0.25
  LSB. The off NMOS stack of the top switch leaks into the lower plate, and a
  smaller switch would lose settling at ss_cold. The conversion there still
  meets the specification: the eight DC levels convert with 0 LSB of error
  and the codes near both ends of full scale with 1 LSB.
- model_trim_match: the model's calibrated code lies 1 to 2 steps from the
  transistors' on the three samples at tt, against 1 step. The transistors'
  residual (cal_residual) is met on every sample.

The list also holds two review records that are not built in full (the split
of the offset sigma by device group leaves out the kit's width and length
draws; the logic power split by group waits for a leaner conversion control)
and the CI run time, above its 30 minute aim.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the comparator noise is an estimate from .noise of the preamp
held at its firing point, integrated up to 1/(2 T_OD), and the transistor
benches convert without noise. The model adds that noise at the comparator's
input, and model_match runs the model without it, as the transistors run.
