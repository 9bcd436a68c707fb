PLETA model
===========

model/pleta_model.sv is a real-number SystemVerilog model of the sampler, the
two DAC arrays and the comparator, wrapped around the same
rtl/pleta_sar_logic.sv as the silicon. The logic drives SMPB, SMPT, DP, DN,
CLKC and TESTEN exactly as it does in the converter, and the model turns them
into top-plate voltages and comparator decisions. It is used for the SNDR rows,
for the comparison with the transistors (model_match) and for records that are
too long for ngspice.

Equations
---------

While SMPT is high the top plates sit at VCM (VDD/2) and the bottom plates
follow their pins. The falling edge of SMPT takes the sample: each side keeps
its pin voltage ``VS`` at that instant, and each top plate gets a Gaussian kT/C
draw of sigma ``sqrt(k T / CT)``, where ``CT`` is that side's whole top-plate
capacitance.

From then on each top plate follows from charge conservation::

    VTOP = VCM + ( sum_i Ci (VBi - VS) + CD (VBD - VS) ) / CT + kT/C draw
    CT   = sum_i Ci + CD + CPAR

Bit i's bottom plate ``VBi`` follows the pin while SMPB is high and then sits
at VREF or VSS. The arrays' data inputs are active low and pleta_adc drives the
P array from DN, so a high DP bit puts its P plate at VREF, and a high DN bit
its N plate. The dummy's plate ``VBD`` goes to VSS. ``CPAR`` is the fixed
capacitance from the top plate to ground (the wire load, the test
multiplexer's 300 fF reservoir, switch junctions and the comparator input). It
attenuates the DAC and the input alike, so it scales the top-plate difference
but moves no code edge unless the two sides differ.

The comparator decides at the rising edge of CLKC::

    Q = (VTOPP - VTOPN + VPED + noise draw > VTRIP)

and Q is valid 5 ns later, well before the next rising CLK edge. ``VPED`` is
the sampling pedestal, the differential step that the top-plate switches leave
when SMPT falls. It is zero while SMPT is high. In test mode (TESTEN high) the
comparator reads ``VINP - VINN`` instead of the top plates, without the
pedestal. A high Q clears the trial bit, as in the RTL.

The trip point follows the trim code ``TRIM[7:0]`` and ``TRIMH`` that the
logic drives::

    VTRIP = offset + sum_k trim_k b_k - trim_7 + trim_half TRIMH

where ``b_k`` is bit k of the code. The offset holds at the middle code 128,
so bit 7's weight comes off and a converter that never calibrates decides
exactly as before the trim was added.

Calibration
-----------

A calibration runs on the model exactly as in the silicon, because the model
contains the same RTL. While it runs, SMPT stays high, so both plates sit at
VCM and the comparator decides on its noise against ``VTRIP`` alone. The
pedestal does not take part, and the calibrated code cancels the comparator's
own offset. The search keeps the largest code whose trip point lies below zero
and the half-step trial rounds it to the nearer of that code and the next one
up. For example, with a 0.1 mV step and no noise, an offset of +1.23 mV gives
code 116 (trip point +0.03 mV) and -2.04 mV gives code 148 (-0.04 mV).
Offsets beyond the range saturate at code 0 or 255.

Note that an ideal converter reads one code below the specification's
transfer (``sar.ideal_code``), for example 511 at 0 V and 735 at +0.4375 V,
because the first trial code 512 already leaves the P plate one LSB high. The
transistors do the same, and dc_levels removes it as the mid-code offset.

Parameters
----------

The model reads a plain text file, one ``name value`` a line in SI units,
given by ``+params=FILE``. The seed of the noise and kT/C draws comes from
``+seed=N``. A missing file, an unknown name, an unreadable line, a missing
parameter or a negative trim weight stops the simulation, and so does a rising
CAL when trim_7 is zero.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - vdd, vref
     - V
     - supply (VCM is half of it) and reference
   * - temperature
     - K
     - for kT/C; 0 turns kT/C off
   * - offset
     - V
     - comparator offset at its input, at trim code 128
   * - pedestal
     - V
     - differential top-plate step when SMPT falls
   * - noise
     - V rms
     - comparator noise at its input, one draw a decision
   * - trim_0 to trim_7
     - V
     - rise of the trip point for each trim bit
   * - trim_half
     - V
     - rise of the trip point with TRIMH high
   * - cap_p_0 to cap_p_9, cap_n_0 to cap_n_9
     - F
     - each bit's capacitance
   * - cap_p_dummy, cap_n_dummy
     - F
     - dummy unit
   * - cap_p_parasitic, cap_n_parasitic
     - F
     - fixed top-plate capacitance to ground

tests/cases/model_ideal.params holds the ideal set (2.13 fF units, binary
weights, no parasitic, offset, pedestal, noise or kT/C, and a binary trim
array of 0.1 mV steps).

Parameters from block simulations
---------------------------------

pleta/model_params.py makes the parameters for one corner and seed, from three
simulations that include the run's header and cells, and a fourth for the
trim array where the model calibrates. Nothing is cached or shared between
benches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
   * - offset
     - the bisection of benches/comparator_offset.sp (0.05 mV steps)
   * - pedestal
     - the DAC deck below
   * - noise
     - the .noise estimate of benches/comparator_noise.sp at the corner's
       temperature. It is input-referred at the comparator, so the model adds
       it to the top-plate difference, after the attenuation
   * - bit, dummy and parasitic capacitances
     - benches/model_dac_template.sp, a 19 us transient of pleta_adc with a
       stand-in for pleta_logic (PWL sources through the same kit cells, the
       trim lines at code 128)
   * - trim_0 to trim_7, trim_half
     - benches/model_trim.sp, only for model_trim_match and the calibration
       records (see below)

The DAC deck keeps pleta_adc as the first instance, so the kit draws the same
capacitor and transistor mismatch for the same seed as in the converter
benches. It first samples 0 V, opens the top plates, and steps both pins by
50 mV while the bottom plates still track. The top-plate steps give each
side's input gain ``(sum Ci + CD) / CT``. When the bottom plates are then
released at mid-code, the difference between the measured top plates and what
the ratios predict is the sampling pedestal (charge injection). Each bit then
gets a sample of its own, at an input that puts the top plates half its step
either side of VCM, and is toggled once. Its step over VREF is ``Ci / CT``. We measure near VCM because
the junctions on the top plate make ``CPAR`` depend on voltage, and a
conversion decides with both plates near VCM. A first version of the deck
toggled bit 9 from mid-code, which swings the plates to about 0.15 V and
1.05 V, and read the MSB half a LSB light on the P side and half a LSB heavy
on the N side against toggles around VCM (tt, no mismatch, ``signoff sim``
on 2026-12-25). The simulations give only ratios, so the capacitances are
scaled to 1024 nominal units of 2.13 fF, which matters for kT/C alone.

For example, in the CI run of commit a8e0df5 (extracted comparator, other
blocks from their schematics) the nominal tt run of model_match gives an input
gain of 0.894 on both sides (about 258 fF of ``CPAR``) and an MSB ratio of
0.4472. On the five mismatch samples of model_sndr at tt the comparator offset
runs from -3.4 to 4.4 mV and its noise from 0.46 to 0.48 mV rms, about a
quarter of a LSB at the top plates.

Trim array
----------

benches/model_trim.sp finds the comparator's trip point by the bisection of
the offset bench (same fixture, 0.05 mV resolution) at codes 0, 128 and 255,
one search after the other in a single ngspice run. Between searches the deck
alters the DC sources in front of the kit buffers that drive the trim lines,
and TRIMH stays low. The comparator is the first instance, so a run keeps its
mismatch through all three searches and shares it with the offset bench.

Only the two ends are used. The model assumes a uniform binary array::

    step      = (trip(255) - trip(0)) / 255
    trim_k    = 2^k step
    trim_half = step / 2

The middle code is printed as ``trim_middle_steps``, the distance of
``trip(128) - trip(0)`` from 128 steps, which shows how far bit 7 is from its
binary weight. The deck does not measure the weights of the lower bits or of
TRIMH, nor the differential nonlinearity at the carries. A step that does not
raise the trip point, or a comparator without trim lines, fails the bench.
The three searches take 39 transients, about 11 minutes on a shared machine
against about 4 for the offset bench. A transient that stops with 'timestep
too small', which happened once at -25 mV on code 0 at tt and 27 C and once
on the schematic at ff_hot, is run again with a 0.05 ns step before the
search gives up.

For example, the first drawing of the trim array, extracted and without
mismatch, gives at tt a step of 0.129 mV at 27 C and 0.152 mV at 105 C, a
range of +-16.5 mV and +-19.4 mV, and a middle code 0.31 and 0.18 steps below
its binary place. Its trip point
at code 128 equals the offset bench's to the last digit (-0.073 mV). Both
decks hold the comparator in the same fixture as their first instance, so a
mismatch sample also gives it the same draws in both.

model_sndr, model_match and the long records that do not calibrate skip this
deck and write zero for every trim weight. They never raise CAL, so the code
stays 128 from reset, where the trip point is the offset whatever the
weights. The model stops if CAL rises with a zero trim_7, so the zeros can
never reach a calibration.

Benches
-------

The benches are commands in signoff/pleta.toml that list the six analog
blocks in ``cell``, run the block simulations at their own corner and sample,
compile the model and the RTL from source with Icarus into the run folder,
and print the parameters they used beside their figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figure
   * - model_sndr
     - converts 4096 samples of a -0.5 dBFS sine with 409 cycles (9.985 kHz at
       100 kS/s) and takes the SNDR of the codes (pleta/sndr.py)
     - sndr_db
   * - model_match
     - converts the nine inputs of benches/dc_levels.sp on the whole converter
       (the same deck, through the run's header and cells) and on the model,
       at the sampled input voltages. The model runs without its noise and
       kT/C here, because the transistors are silent in a transient
     - max_code_diff_lsb
   * - model_trim_match
     - takes the code that the co-simulated logic finds on the transistors
       (the calibration search of pleta/calibration.py, the comparator with
       its inputs at VCM through the top switches and the test multiplexer),
       calibrates the model with the offset and trim weights of the same
       corner and seed, and compares the two codes. The model runs without
       noise, for the same reason as in model_match
     - code_diff

The first runs of model_trim_match, at tt on mismatch samples 1 and 2
(the first drawing of the trim array, extracted, 2026-12-26, about 19
minutes for both with ``-j 2``), missed the one-step limit. We then ran the trim deck at
the codes in question on the same samples.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset (mV)
     - Step (mV)
     - Model code
     - Transistor code
     - Trip point at the model's code (mV)
     - Trip point at the transistors' code (mV)
   * - 1
     - 3.149
     - 0.1296
     - 104
     - 108
     - +0.059
     - +0.566
   * - 2
     - 2.358
     - 0.1298
     - 110
     - 108
     - +0.293
     - +0.059

The two samples fail for different reasons. On sample 2 the transistors are
right in the offset bench's fixture and the model is two steps off, because
the array is no longer binary under mismatch (code 110 sits 0.27 mV above the
binary prediction), which weights taken from the ends of the array cannot
show. Weights measured bit by bit (codes 2^k against code 0, and TRIMH) would
remove this part, for about 95 more transients a run. On sample 1 the model
is right in that fixture and the calibration search on the transistors stops
four steps higher, where the offset bench still sees +0.57 mV, so the search
and the offset bench disagree by about half a millivolt on this sample.

Without a mismatch sample the run has no SIGNOFF_SEED, and the model takes the
seed in the header instead. ``make model`` builds the model with its code-list
harness (model/pleta_model_run.sv) into build/model/.

The harness holds CAL low unless it gets ``+calibrate=FILE``. It then raises
CAL a few cycles after reset and keeps it high, because the logic takes CAL
once and needs it low again before another calibration. The first DONE after
the half-step trial ends the calibration. The harness writes the code and the
trip point there (TRIMH low) to the file, and only then starts to record
conversions.
