Model records
=============

The records below run the real-number model (doc/model.rst) on inputs too long
for ngspice, or many times over. Each run first makes the model's parameters from block
simulations at its own corner and seed (comparator offset, the comparator's
.noise estimate, and the DAC weights of the whole converter with the extracted
comparator), then converts on the model. Every run was made outside CI on
2026-12-25 from the working tree of that day, with the gate capacitors on FN
and FP in the drawn comparator, at tt (27 C, 1.2 V), without
mismatch and on the five fixed-seed mismatch samples (seeds 1 to 5) that the
sndr row uses. The data go to build/records/model/<run>/ as CSV, where <run> is
tt-nominal or tt-sample<seed>.

Spectrum
--------

``make record-model-spectrum`` converts the sine of the sndr row (409 cycles
in 4096 points, 9.985 kHz at 100 kS/s, -0.5 dBFS) and writes spectrum.csv
(bin, frequency_hz, dbfs). The mean of the codes is removed first, so bin 0
holds nothing. Its two commands ran as
``signoff sim records/model.toml model_spectrum --corner tt --samples 0 -j 1``
and ``--samples 5 -j 2``, about 2 minutes a run.

.. list-table::
   :header-rows: 1

   * - Run
     - SNDR (dB)
     - SFDR (dB)
     - HD2 (dBc)
     - HD3 (dBc)
     - Offset (mV)
     - Noise (mV rms)
   * - tt, no mismatch
     - 59.01
     - 83.5
     - -91.8
     - -92.3
     - 0.07
     - 0.470
   * - sample 1
     - 58.80
     - 83.4
     - -94.8
     - -87.9
     - -0.37
     - 0.463
   * - sample 2
     - 58.56
     - 80.9
     - -99.5
     - -84.8
     - 4.38
     - 0.478
   * - sample 3
     - 58.71
     - 77.8
     - -92.4
     - -77.8
     - -3.44
     - 0.464
   * - sample 4
     - 58.63
     - 76.1
     - -86.2
     - -78.6
     - 1.98
     - 0.467
   * - sample 5
     - 58.57
     - 81.5
     - -101.1
     - -81.5
     - -1.27
     - 0.468

The offset and noise columns are the comparator's, at its input (the top
plates). At the top plates one LSB is 1.75 mV (the input gain is 0.894), so
0.47 mV rms there is 0.27 LSB at the input, which with the quantisation noise
gives 61.5 - 10 log10(1 + 12 x 0.27^2) = 58.8 dB. The SNDR of every sample
lies within 0.3 dB of that, so the comparator noise still sets it. Harmonics
stay below -76 dBc. We reran the model alone (pleta.model_bench.run_model) on
the parameter files of the earlier comparator without gate capacitors, with the
comparator noise at zero: the samples then give 61.0 to 61.4 dB against 61.5 dB
for an ideal quantiser, so capacitor mismatch and kT/C cost 0.1 to 0.5 dB. The
earlier comparator, with 0.87 to 1.02 mV of noise, gave 54.6 to 56.0 dB on
the same samples (doc/failures.rst). The noise has to stay below about 0.94 mV
at the top plates for the sndr row's 55 dB and 0.68 mV for the stretch row's
57 dB.

Linearity
---------

``make record-model-linearity`` converts 262144 samples of a sine at 1.02
times full scale (4099 cycles), so that both end codes are hit and every inner
code gets at least 100 hits. The transition levels follow from the cumulative
histogram of the sine, and linearity.csv (code, dnl_lsb, inl_lsb) holds codes
1 to 1022, with the INL taken against the line through both ends. Its two
commands ran as
``signoff sim records/model.toml model_linearity --corner tt --samples 0 -j 1``
and ``--samples 5 -j 2``, about 4 minutes a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Worst DNL (LSB)
     - at code
     - Worst INL (LSB)
     - at code
     - Fewest hits
   * - tt, no mismatch
     - 0.15
     - 546
     - 0.11
     - 609
     - 141
   * - sample 1
     - 0.26
     - 575
     - -0.15
     - 310
     - 138
   * - sample 2
     - 0.17
     - 191
     - -0.15
     - 670
     - 144
   * - sample 3
     - -0.32
     - 511
     - 0.26
     - 216
     - 109
   * - sample 4
     - -0.34
     - 767
     - -0.25
     - 412
     - 121
   * - sample 5
     - -0.16
     - 623
     - 0.26
     - 231
     - 135

No run has a missing code. With 110 to 145 hits a code and the comparator
noise, the histogram alone scatters each code's width by about 0.1 LSB, so a
worst DNL under 0.2 LSB over 1022 codes is that scatter. The largest, in
samples 3 and 4, land on the major carries at codes 511 and 767, where the
capacitor mismatch of bits 9 and 8 shows.

Calibration residual
--------------------

``make record-model-residual`` calibrates the model once for each of 200
comparator offsets and records the trip point left at the calibrated code
(TRIMH low), which is the offset that the conversions then see. The offsets
are drawn from a normal distribution with the 3.07 mV sigma of the
offset_sigma row (30 extracted samples at tt), with a fixed seed, so that both
temperatures see the same 200 offsets. The trim step and the comparator noise
come from block simulations of the nominal comparator at the run's corner and
temperature (the trim deck and the .noise estimate, doc/model.rst), and the
noise stays on, one draw a decision, with the sample number as the model's
seed. The targets run ``signoff sim records/model.toml model_residual`` at tt,
27 C and 105 C (``--at temp=27,105``), and ``make
record-model-residual-corners`` at ss_cold and ff_hot. Each run writes
residual.csv (seed, offset_mv, code, residual_mv) to
build/records/model-cal/<corner>-<temp>C/, and doc/residual_plot.py draws the
histogram doc/model_residual.png from the two tt runs.

Note what the model leaves out. Its trim array is exactly binary, with the
step taken from the ends of the array, so the residual holds the rounding to
a step and the comparator noise, and none of the array's own nonlinearity.
model_trim_match compares the code with the transistors' on the same sample.

The tt runs were made on 2026-12-26 from the working tree of that day, with
the first drawing of the comparator's trim array, extracted, by
``signoff sim records/model.toml model_residual --corner tt --at temp=27,105
--samples 0 -j 2``, about 16 minutes for both. The 200 calibrations on the
model take about 10 seconds of that, and the block simulations the rest.

.. list-table::
   :header-rows: 1

   * - Run
     - Step (mV)
     - Noise (mV rms)
     - Worst (mV)
     - 99th percentile (mV)
     - Mean (mV)
     - Over 0.5 mV
     - Codes
   * - tt, 27 C
     - 0.129
     - 0.406
     - 0.312
     - 0.262
     - 0.083
     - 0
     - 61 to 191
   * - tt, 105 C
     - 0.152
     - 0.464
     - 0.397
     - 0.319
     - 0.094
     - 0
     - 69 to 182

.. image:: model_residual.png

Without noise the residual would be at most half a step (0.065 mV at 27 C).
The rest comes from the majority votes. A trial whose trip point lies within
a fraction of the noise sigma of zero can go either way in 16 decisions, and
a bit once decided is not revisited, so a wrong vote leaves about the trip
point of that trial. The residual grows with the noise
from 27 C to 105 C, and every one of the 400 calibrations stays below 0.5 mV.

The corner runs came from ``signoff sim records/model.toml model_residual
--corner ss_cold,ff_hot --samples 0 -j 2``, about 15 minutes for both.

.. list-table::
   :header-rows: 1

   * - Run
     - Step (mV)
     - Noise (mV rms)
     - Worst (mV)
     - 99th percentile (mV)
     - Mean (mV)
     - Over 0.5 mV
     - Codes
   * - ff_hot, 105 C
     - 0.170
     - 0.647
     - 0.516
     - 0.345
     - 0.111
     - 1
     - 77 to 178

At ff_hot the noise is the largest of the corners and one offset of the 200
ends 0.52 mV from zero, while the 99th percentile stays at 0.35 mV.

The ss_cold run failed. Its step (0.099 mV, a range of +-12.5 mV) was
measured, but the comparator's .noise deck returned 831798 mV rms with a T_OD
of 4.6 ns, so the model decided at random and the codes scattered from 0 to
255 (192 of the 200 over 0.5 mV, worst 16.4 mV). Since that run the
model's parameters reject a noise estimate above 50 mV, so the bench fails
instead of printing such a residual. The ss_cold residual waits for a valid
noise estimate at that corner.
