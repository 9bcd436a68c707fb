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
multiplexer's 200 fF reservoir, switch junctions and the comparator input). It
attenuates the DAC and the input alike, so it scales the top-plate difference
but moves no code edge unless the two sides differ.

The comparator decides at the rising edge of CLKC::

    Q = (VTOPP - VTOPN + noise draw > offset)

and Q is valid 5 ns later, well before the next rising CLK edge. In test mode
(TESTEN high) it reads ``VINP - VINN`` instead of the top plates. A high Q
clears the trial bit, as in the RTL.

Note that an ideal converter reads one code below the specification's
transfer (``sar.ideal_code``), for example 511 at 0 V and 735 at +0.4375 V,
because the first trial code 512 already leaves the P plate one LSB high. The
transistors do the same, and dc_levels removes it as the mid-code offset.

Parameters
----------

The model reads a plain text file, one ``name value`` a line in SI units,
given by ``+params=FILE``. The seed of the noise and kT/C draws comes from
``+seed=N``. A missing file, an unknown name, an unreadable line or a missing
parameter stops the simulation.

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
     - comparator offset at its input, less the sampling pedestal
   * - noise
     - V rms
     - comparator noise at its input, one draw a decision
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
weights, no parasitic, offset, noise or kT/C).

Parameters from block simulations
---------------------------------

pleta/model_params.py makes the parameters for one corner and seed, from three
simulations that include the run's header and cells. Nothing is cached or
shared between benches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
   * - offset
     - the bisection of benches/comparator_offset.sp (0.05 mV steps), less the
       sampling pedestal below
   * - noise
     - the .noise estimate of benches/comparator_noise.sp at the corner's
       temperature. It is input-referred at the comparator, so the model adds
       it to the top-plate difference, after the attenuation
   * - bit, dummy and parasitic capacitances
     - benches/model_dac_template.sp, a 19 us transient of pleta_adc with a
       stand-in for pleta_logic (PWL sources through the same kit inverters)

The DAC deck keeps pleta_adc as the first instance, so the kit draws the same
capacitor and transistor mismatch for the same seed as in the converter
benches. It first samples 0 V, opens the top plates, and steps both pins by
50 mV while the bottom plates still track. The top-plate steps give each
side's input gain ``(sum Ci + CD) / CT``. When the bottom plates are then
released at mid-code, the difference between the measured top plates and what
the ratios predict is the sampling pedestal (charge injection), which the
model takes as part of the offset. Each bit then gets a sample of its own, at
an input that puts the top plates half its step either side of VCM, and is
toggled once. Its step over VREF is ``Ci / CT``. We measure near VCM because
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

Benches
-------

Both benches are commands in signoff/pleta.toml that list the six analog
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

Without a mismatch sample the run has no SIGNOFF_SEED, and the model takes the
seed in the header instead. ``make model`` builds the model with its code-list
harness (model/pleta_model_run.sv) into build/model/.
