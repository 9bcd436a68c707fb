# PLETA

PLETA is a 10-bit, 100 kS/s successive-approximation ADC for on-die telemetry on
IHP SG13G2 (sg13_lv devices). It digitizes supply-droop and thermal-sensor
voltages in well under 4 uW from one 1.2 V supply, from 1.08 to 1.32 V and 0 to
105 C. The bench supplies a 1.2 MHz clock (twelve cycles a conversion) and a
1.0 V reference, and the full scale is +-1.0 V differential, so one LSB is
1.95 mV.

The input is sampled on the bottom plates of two binary-weighted cap_cmim arrays
while their top plates sit at mid-supply. The top plates are then released, the
arrays switch between VREF and VSS under the SAR logic, and a double-tail
dynamic comparator with a source-driven latch reads the top plates once a bit.
CAL held high for twelve cycles starts a foreground calibration that trims
the comparator's offset through an 8-bit array of gate capacitors on its
preamp outputs, so that the transfer needs no offset correction
(doc/calibration.rst).

```
 VINP ──┬─[sampler]── VSP ──[cdac P: 512..1 + dummy]── TOPP ──┬─[testmux]── CMPP ─┐
        │                         │ DN[9:0]                    │                    [comparator]── Q ──┐
 VINN ──┼─[sampler]── VSN ──[cdac N]────────────────── TOPN ──┼─[testmux]── CMPN ─┘      ▲ CLKC      │
        │                         │ DP[9:0]     [topswitch]── VCM ──[vcm]                 │           │
        └──── test path ─────────────────────────────────────────┘                        │           │
 CLK, RST_N, TEST, CAL ─────────[sar logic: SMPB SMPT DP DN CLKC DOUT DONE CMP TRIM]───────┴───────────┘
```

## Results

The comparator is drawn (layout/pleta_comparator.py, 14.19 x 45.22 um with its
trim array) and every transistor bench of signoff/pleta.toml runs its
extracted netlist (Magic, wiring capacitance only), with the other blocks from
their schematics. The real-number model (model/, doc/model.rst) takes its
comparator offset, comparator noise, trim step and capacitor weights from
block simulations of that converter at the same corner and sample. All
figures below come from one run of `.ci/run`, which runs `make test`, in a
clean clone of commit 1bb9297 on 2026-12-27 with CI's settings (an empty HOME,
CI=true and a read-only copy of ../shared beside it), on 8 cores, except
power and logic_power. That run took 105 minutes 8 seconds and exited 2: the power bench's
transient ran past the 25 minute limit that every deck then had, so power and
logic_power gave no value, and signoff/pleta.toml ended SIGNOFF FAIL on that
row, with 40 of 46 spec items passed, the other five failures on the pending
list and all four planted faults caught; signoff/pleta_comparator.toml ended
SIGNOFF PASS. The next commit gives the power bench 60 minutes a transient,
and power and logic_power come from `signoff sim signoff/pleta.toml power
--corner tt` on it (2026-12-27). `.ci/run` was not run again on that commit.
The drawing is that of the CI run of 187752c again, and every figure that both
runs judged came out the same, apart from the energy rows, whose deck now
bounds the step at 25 ps. In the Source column,
"extracted" means the drawn comparator, alone or inside the converter with the
other blocks from their schematics. signoff's values.csv labels the
transistor rows "schematic" in its netlist column, but each run's cells.spice
holds the comparator as extracted by Magic. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the same figures. Every locked
row is met with the trim at its middle code (128) in every bench but the
calibration's.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| dc_levels: eight levels, error after the mid-code offset | at most 2 LSB | 0 LSB | tt, ss_cold, ff_hot | extracted |
| function_typical | at most 2 LSB | 0 LSB | tt | extracted |
| testmode_trip: test-mode trip less the comparator's offset | at most 1 mV | 0.48 mV worst | tt, ss_cold, ff_hot, 3 samples each | extracted |
| power: VDDA and VREF at 100 kS/s | at most 4 uW | 0.782 uW (VDDA 0.474, VREF 0.308) | tt | extracted, logic as gates |
| logic_power (stretch, no limit) | | 1.61 uW | tt | the flow's gates on transistors |
| decision_time at 1 mV | at most 100 ns | 8.60 ns (0 C), 9.36 ns (105 C) | ss_cold | extracted |
| comparator_energy, per decision at +1 mV, the same decision every cycle, trim at the middle code | at most 150 fJ | 150.4 fJ, unmet | tt | extracted |
| offset_sigma | at most 6 mV | 3.13 mV | tt, 30 samples | extracted |
| comparator_noise (stretch), an estimate from .noise | at most 0.35 LSB | 0.24 LSB | tt at 105 C | extracted |
| model_match: model codes against the transistors, eight DC inputs | at most 1 LSB | 0 LSB | tt | model and extracted |
| sndr: coherent 9.985 kHz sine, -0.5 dBFS, 4096 points | at least 55 dB | 58.88 dB worst (58.88 to 59.11) | tt, 5 samples | model |
| sndr_stretch | at least 57 dB | 58.88 dB worst | tt, 5 samples | model |
| logic_bench: failures of the self-checking bench | 0 | 0 of 34202 checks | no corner | RTL around the model |
| logic_reset: outputs unknown after reset | 0 | 0 | no corner | RTL around the model |
| flow_route: routing violations | 0 | 0 | stock flow | routed gates |
| flow_setup_slow, flow_hold_slow (5 % derate) | at least 0 ns | 207.00 ns, 0.379 ns | slow Liberty | routed gates |
| flow_setup_fast, flow_hold_fast (5 % derate) | at least 0 ns | 207.71 ns, 0.102 ns | fast Liberty | routed gates |

The project's own rows came out of the same run. Those of the offset
calibration and its trim array come first:

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| cal_residual: offset with the code that the co-simulated logic found | at most 0.5 mV | 0.25, 0.22, 0.10 (tt); 0.28, 0.13, 0.04 (ss_cold); 0.16, 0.10, 0.04 mV (ff_hot) | 3 samples a corner | extracted |
| cal_converter: the whole converter's code from CAL against the search | within 1 step | 1 (172 against 171) | tt, sample 2 | extracted |
| dc_levels_calibrated: eight levels, calibrated code preloaded, no offset removed | at most 1 LSB | 1 LSB (each level one LSB low, as for a perfect converter) | tt, 3 samples | extracted |
| model_trim_match: the model's calibrated code against the transistors' | within 1 step | 1, 2 and 2 steps, unmet | tt, 3 samples | model and extracted |
| trim_range: trip-point shift to code 0 and to code 255, the smaller | at least 12 mV | 12.45 mV | ss_cold | extracted comparator |
| trim_step: largest step across the carry into every bit | at most 0.2 mV | 0.186 mV | ff_hot | extracted comparator |
| trim_step_mean | at most 0.2 mV | 0.171 mV | ff_hot | extracted comparator |
| trim_monotonic: backward steps across the carries | 0 | 0 | tt, ss_cold, ff_hot | extracted comparator |
| trim_monotonic_high_bits: the same over the carries into bits 7 and 6 alone | 0 | 0 | tt | extracted comparator |
| comparator_energy_trim_ends: codes 0 and 255, +-1 mV about the trip | at most 150 fJ | 151.6 fJ, unmet | tt | extracted comparator |
| comparator_energy_budget at the middle code | at most 130 fJ | 150.4 fJ, unmet | tt | extracted |
| comparator_energy_step: change of the energy when the step limit is halved from 25 to 12.5 ps | at most 0.2 fJ | 0.061 fJ | tt | extracted |
| dc_levels_mismatch | at most 2 LSB | 0 LSB | tt, 3 samples | extracted |
| dc_levels_low_supply | at most 2 LSB | 0 LSB | ff_hot at 1.08 V | extracted |
| dc_ends_low_supply (0 V, +-0.96 V, +-0.99 V) | at most 2 LSB | 1 LSB | ff_hot at 1.08 V | extracted |
| comparator_single_evaluation (evaluations a CLKC pulse at 1 mV, 10 mV, 0.5 V) | exactly 1 | 1 | tt, ss_cold, ff_hot | extracted |
| comparator_polarity (wrong decisions at +-1 mV and +-0.2 mV) | 0 | 0 | ss_cold at 0 and 105 C | extracted |
| comparator_memory | at most 0.1 mV | 0 mV (equal trips) | tt | extracted |
| testmode_change_codes (+0.3 V, TEST raised in cycle 2) | at most 1 LSB | 0 LSB | tt | extracted |
| testmode_change_span (TESTEN high) | 12 cycles | 12 cycles | tt | extracted |
| sampling_settling (full-scale step, 1.25 us of tracking) | at most 0.25 LSB | 0.048 LSB worst (ss_cold) | tt, ss_cold, ff_hot | extracted comparator as load |
| dac_transfer | at most 0.25 LSB | 0.105 LSB worst (ss_cold) | tt, ss_cold, ff_hot | extracted comparator as load |
| top_plate_droop (first trial code held for 8 us) | at most 0.25 LSB | 0.030 (tt), 0.009 (ss_cold), 0.189 LSB (ff_hot) | tt, ss_cold, ff_hot | extracted comparator as load |
| top_plate_droop_low_supply | at most 0.25 LSB | 0.365 LSB, unmet | ff_hot at 1.08 V | extracted comparator as load |
| logic_cosim (the co-simulated logic against its cycle table, two conversions and a calibration) | 0 errors | 0 | tt, ss_cold, ff_hot | extracted |
| flow_gating_setup/hold_slow/fast (CLKC gating check, 5 % derate) | at least 0 ns | 415.6, 0.617 (slow); 416.1, 0.210 ns (fast) | both Liberty corners | routed gates |
| comparator_delay_extracted (signoff/pleta_comparator.toml) | at most 100 ns | 5.34 (tt), 8.57 (ss_cold), 4.48 ns (ff_hot) | tt, ss_cold, ff_hot | extracted |

comparator_energy is not met. The comparator spends 150.4 fJ a decision at tt,
0.3 % over its 150 fJ. The 148.1 fJ given before came from a 0.1 ns step
limit, which passed over part of the clock buffers' and the latch's supply
current; the energy decks now bound the step at 25 ps, and
comparator_energy_step checks that halving it moves the figure by less than
0.2 fJ. Three recorded attempts without the decided latch's NMOS keeper
brought the energy to 125 to 128 fJ, but two lost decisions at ff_hot and the
third moved two calibration rows (cal_converter from 1 to 2 steps,
model_trim_match from 2 to 3), so the drawing keeps the keeper and the row is
listed in signoff/pending with the two energy rows of our own
(doc/failures.rst). A decision that changes Q costs more than the row's, in
which Q keeps its state, because the SR latch and Q's load switch.

trim_step is judged at ff_hot, where the mean step is largest. The same trim
deck on the extracted comparator at ss_cold, in the same run, run for trim_range and trim_monotonic, finds its largest
single steps there: the carries into bits 5 to 7 step 0.23 to 0.25 mV against
a mean step of 0.099 mV, so the coarse bits weigh more than binary at the slow
corner. The calibration still left at most 0.28 mV at ss_cold (cal_residual).
The trim deck at tt reran one stopped trial with a finer step (pleta/trim.py).

The drawn comparator alone (signoff/pleta_comparator.toml) has no DRC error in
the kit's deck, matches its schematic in LVS (88 devices, 16 ports) and covers
641.4 um2. Our own check of LU.b and the wide-metal spacing (`make
kit-rules`) finds no violation in it. The five planted faults (tests/faults/)
are caught, each on a short row: the decided latch cleared on the wrong clock
phase makes comparator_single_evaluation_max fail (1000 evaluations a pulse at tt, ss_cold and ff_hot), the DAC generator
that leaves one unit out of every bit makes dac_transfer fail (4.74 to 4.77 LSB at the three corners), a SAR
mask that keeps a rejected trial bit makes logic_bench fail (2322 failed
checks), two trim lines swapped inside the comparator make
trim_monotonic_high_bits fail (two backward steps at tt), and a wrong drain on the input quad
makes LVS fail. The
unmet rows and open items, with their best figures and reasons, are listed in
[signoff/pending](signoff/pending), which `make test` prints at the end. The
design is described in [doc/design.rst](doc/design.rst), the calibration in
[doc/calibration.rst](doc/calibration.rst), the model in
[doc/model.rst](doc/model.rst) and the layout in
[doc/layout.rst](doc/layout.rst). The review of the plan and of the first cut
is in [doc/design_review.rst](doc/design_review.rst), the failures met while
building it in [doc/failures.rst](doc/failures.rst), and the recorded runs in
[doc/comparator_records.rst](doc/comparator_records.rst),
[doc/sampling_records.rst](doc/sampling_records.rst),
[doc/model_records.rst](doc/model_records.rst),
[doc/corner_crossings.rst](doc/corner_crossings.rst) and
[doc/calibration.rst](doc/calibration.rst).

## Use

    make          # Python environment, logic, comparator layout, then the eight DC levels at typical
    make test     # unit tests, our kit-rule check of the comparator layout, signoff run of both configurations
    make model    # the real-number model and its harness, built with Icarus into build/model
    make flow     # the conversion control through the stock OpenROAD flow, into build/flow
    make plots    # the datasheet's plots, from the recorded runs below

Both of the first two commands set themselves up. The Python packages of
requirements.txt go into a virtual environment under build/venv, made from
the kit's Python (`$PYTHON_EXE`) so that klayout.db is there too. `.ci/run`
installs the system packages and then runs `make test`. Recorded runs that are
too long for CI have their own targets (`make record-crossings`,
`record-energy-split`, `record-offset-cm`, `record-offset-split`,
`record-sine`, `record-ends`, `record-model-spectrum`,
`record-model-linearity`, `record-powerup`, `record-delay-curve`,
`record-model-residual`, `record-model-residual-corners`, `record-cal-sine`,
`record-cal-temperature`), and their results are written up in doc/.

## Tools

| Tool | What for |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with XSPICE and d_cosim | every transistor bench, with the kit's PSP models through OSDI |
| Icarus Verilog 13 | the SAR logic inside ngspice through d_cosim, the real-number model, the logic bench and the reset test |
| Yosys, OpenROAD and the stock OpenROAD flow under `$FLOW_HOME` | the conversion control on sg13g2_stdcell, and the gate netlist of the power bench |
| KLayout with its Python module | the comparator layout script and our kit-rule check |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, PCells, DRC deck, standard cells and their netlists |
| Python 3 with numpy, scipy, pytest and matplotlib | the measurements in `pleta/` and their tests, and the datasheet's plots, in build/venv |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: comparator, sampler, DAC array (written by pleta_cdac.py), top switches, VCM, test multiplexer, the logic's d_cosim wrapper and the top level |
| rtl/ | the SAR conversion control in SystemVerilog, and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model around the same RTL, and its harness for code lists |
| flow/ | the stock flow's configuration, constraints and the per-corner slack script |
| layout/ | the comparator layout script (klayout.db and the kit's PCells) and its picture |
| benches/ | plain ngspice decks, one a figure, their templates, and the Icarus benches of the logic around the model |
| pleta/ | measurements and command benches in Python (model parameters, SNDR, calibration, trim, flow, gate netlist), and our check of two kit rules (LU.b, wide-metal spacing) |
| records/ | configurations of the recorded runs outside CI |
| tests/ | pytest tests of the measurements, test cases and planted faults |
| signoff/ | the sign-off configurations (the converter, and the drawn comparator alone), the locked limits and the pending list |
| doc/ | the datasheet and its plots (doc/plots.py), the design, the model, the layout, the review of the plan, the design failures and the recorded runs |

## Run times

The whole of `make test` took 105 minutes 8 seconds on 8 cores in the run of 1bb9297
above, against the 30 minute aim and CI's limit of 120 minutes (listed in
signoff/pending as ci_run_time). This machine runs each bench about 1.5 to
3 times as long as the one of the CI run of 187752c, which took 90.8 minutes
in all. The Python environment, pytest, the layout and our kit-rule check
took about a minute, signoff/pleta.toml 95 minutes for its benches and
8.7 minutes for its four planted faults, and signoff/pleta_comparator.toml
under a minute. In the run, the dc_levels runs of our own rows started last
and ended 4 to 7 minutes after every other bench; the next commit puts those rows
and the energy at the trim's end codes ahead of the short ones, an order that
was not timed. The faults run after every bench and are judged on short
rows: the trim-line fault on nine trim searches at tt
(trim_monotonic_high_bits) rather than the whole trim deck at three corners,
the DAC fault on the sampling bench's code steps rather than five samples of
sndr. The trip-point decks end their transient 5 ns after Q is read. signoff
runs the runs in parallel, eight at a time (720 CPU-minutes in all), so each figure below is the wall
time of one run on one thread while the other cores were busy, from its
folder's files; in the run's last 20 minutes a ninth simulation, of the power
bench, shared the cores. Longest first:

| Bench | Runs | Time a run | CPU-minutes |
|---|---|---|---|
| calibration at tt (search, offset, eight levels, the model's block simulations and calibration) | 3 | 44.3 to 45.0 minutes | 134 |
| cal_converter (the whole converter calibrates from CAL, then the search on the comparator) | 1 | 31.9 minutes | 32 |
| power (one conversion after the first, logic as gates, gear integration) | 1 | over 25 minutes (ended at the deck limit); 29 minutes in `signoff sim` on the next commit | 25 |
| comparator_trim (27 bisections of the trip point) | 3 | 23.6 to 24.9 minutes | 73 |
| comparator_trim_energy (twenty search transients, four energy transients at 25 ps) | 1 | 19.1 minutes | 19 |
| model_match (a converter transient and the block simulations) | 1 | 17.7 minutes | 18 |
| dc_levels (nine conversions, 92 us) | 7 | 12.4 to 17.1 minutes | 103 |
| comparator_energy (two transients, at 25 and 12.5 ps) | 1 | 16.2 minutes | 16 |
| calibration at ss_cold and ff_hot (search and offset) | 6 | 10.7 to 12.0 minutes | 70 |
| comparator_trim_high_bits (nine bisections) | 1 | 10.1 minutes | 10 |
| logic_flow (synthesis to routing, then timing at two corners) | 1 | 7.0 minutes | 7 |
| dc_ends (five conversions) | 1 | 6.8 minutes | 7 |
| testmode (both decks, one sample) | 9 | 5.5 to 6.7 minutes | 54 |
| comparator_memory | 1 | 6.6 minutes | 7 |
| model_sndr (block simulations and 4096 conversions of the model) | 5 | 5.7 to 5.9 minutes | 29 |
| testmode_change (42 us) | 1 | 5.4 minutes | 5 |
| comparator_evaluations | 3 | 3.7 to 4.2 minutes | 12 |
| comparator_offset (one sample) | 30 | 2.4 to 3.3 minutes | 85 |
| logic_smoke | 3 | 2.4 to 3.3 minutes | 9 |
| sampling (43 us), comparator_noise, comparator_delay | 4, 1, 2 | 0.8 to 1.2 minutes | 7 |
| logic_bench, logic_reset | 1 each | a few seconds | 0 |

Every run from calibration at tt down to testmode_change exceeds the plan's
5 minutes a run on one thread.
