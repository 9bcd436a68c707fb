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

```
 VINP ──┬─[sampler]── VSP ──[cdac P: 512..1 + dummy]── TOPP ──┬─[testmux]── CMPP ─┐
        │                         │ DN[9:0]                    │                    [comparator]── Q ──┐
 VINN ──┼─[sampler]── VSN ──[cdac N]────────────────── TOPN ──┼─[testmux]── CMPN ─┘      ▲ CLKC      │
        │                         │ DP[9:0]     [topswitch]── VCM ──[vcm]                 │           │
        └──── test path ─────────────────────────────────────────┘                        │           │
 CLK, RST_N, TEST ──────────────[sar logic: SMPB SMPT DP DN CLKC DOUT DONE CMP]────────────┴───────────┘
```

## Results

The comparator is drawn (layout/pleta_comparator.py, 13.56 x 21.35 um) and
every bench of signoff/pleta.toml runs its extracted netlist (Magic, wiring
capacitance only), with the other blocks from their schematics. All figures
below come from one run of `.ci/run`, which runs `make test`, in a clean clone
of commit f6dafd6 on 2026-12-25 with CI's settings (an empty HOME and CI=true).
It took 16 minutes 40 seconds on 8 cores and exited 0. signoff/pleta.toml
ended SIGNOFF OPEN, 20 of 30 spec items passed and every failure on the pending
list, and signoff/pleta_comparator.toml ended SIGNOFF PASS. In the Source
column, "extracted" means the drawn comparator, alone or inside the converter
with the other blocks from their schematics. signoff's values.csv labels every
row "schematic" in its netlist column, but each run's cells.spice holds the
comparator as extracted by Magic. A second run of `.ci/run` in a clean clone of
commit f3a9903, which changes a test, the form of the kit-rule code, the
Makefile's order and comments but no
circuit or bench, gave every figure of both configurations unchanged, with the
same verdicts, in 13 minutes 55 seconds on an otherwise idle machine.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| dc_levels: eight levels, error after the mid-code offset | at most 2 LSB | 0 LSB | tt, ss_cold, ff_hot | extracted |
| function_typical | at most 2 LSB | 0 LSB | tt | extracted |
| testmode_trip: test-mode trip less the comparator's offset | at most 1 mV | 0.41 mV worst | tt, ss_cold, ff_hot, 3 samples each | extracted |
| power: VDDA and VREF at 100 kS/s | at most 4 uW | 0.75 uW | tt | extracted |
| decision_time at 1 mV | at most 100 ns | 5.62 ns (0 C), 6.19 ns (105 C) | ss_cold | extracted |
| comparator_energy | at most 150 fJ | 118.6 fJ | tt | extracted |
| offset_sigma | at most 6 mV | 3.05 mV | tt, 30 samples | extracted |
| comparator_noise (stretch), an estimate from .noise | at most 0.35 LSB | 0.51 LSB, unmet | tt at 105 C | extracted |
| logic_power (stretch, no limit) | | not measured | | needs the flow's gate netlist |
| model_match, sndr, sndr_stretch | | not built | | the model comes later |
| logic_bench, logic_reset, flow rows | | not built | | the bench and the flow come later |

The project's own rows came out of the same run:

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| dc_levels_low_supply | at most 2 LSB | 0 LSB | ff_hot at 1.08 V | extracted |
| dc_ends_low_supply (0 V, +-0.96 V, +-0.99 V) | at most 2 LSB | 1 LSB (codes 511, 1002, 19, 1018, 4) | ff_hot at 1.08 V | extracted |
| dc_levels_mismatch | at most 2 LSB | 0 LSB | tt, 3 samples | extracted |
| comparator_single_evaluation (evaluations a CLKC pulse at 1 mV, 10 mV, 0.5 V) | exactly 1 | 1 | tt, ss_cold, ff_hot | extracted |
| comparator_polarity (wrong decisions at +-1 mV and +-0.2 mV) | 0 | 0 | ss_cold at 0 and 105 C | extracted |
| comparator_memory | at most 0.1 mV | 0 mV (equal trips) | tt | extracted |
| testmode_change_codes (+0.3 V, TEST raised in cycle 2) | at most 1 LSB | 0 LSB | tt | extracted |
| testmode_change_span (TESTEN high) | 12 cycles | 12 cycles | tt | extracted |
| sampling_settling (full-scale step, 1.25 us of tracking) | at most 0.25 LSB | 0.018 LSB worst | tt, ss_cold, ff_hot | extracted comparator as load |
| dac_transfer | at most 0.25 LSB | 0.020 LSB worst | tt, ss_cold, ff_hot | extracted comparator as load |
| top_plate_droop (first trial code held for 8 us) | at most 0.25 LSB | 0.034 (tt), 0.010 (ss_cold), 0.217 LSB (ff_hot) | tt, ss_cold, ff_hot | extracted comparator as load |
| top_plate_droop_low_supply | at most 0.25 LSB | 0.538 LSB, unmet | ff_hot at 1.08 V | extracted comparator as load |
| logic_cosim (the co-simulated logic against its cycle table) | 0 errors | 0 | tt, ss_cold, ff_hot | extracted |
| comparator_delay_extracted (signoff/pleta_comparator.toml) | at most 100 ns | 3.0 to 5.6 ns | tt, ss_cold, ff_hot | extracted |

The drawn comparator alone (signoff/pleta_comparator.toml) has no DRC error in
the kit's deck, matches its schematic in LVS (40 devices, 7 ports), covers
289.5 um2 and carries 35.3 fF of wiring. Our own check of LU.b and the
wide-metal spacing (`make kit-rules`) finds no violation in it. Both planted
faults (tests/faults/) are caught: the decided latch cleared on the wrong clock
phase makes comparator_energy fail, and a wrong drain on the input quad makes
LVS fail. Open items, with their best figures and reasons, are listed in
[signoff/pending](signoff/pending), which `make test` prints at the end. The
design is described in [doc/design.rst](doc/design.rst) and the layout in
[doc/layout.rst](doc/layout.rst). The review of the plan and of the first cut
is in [doc/design_review.rst](doc/design_review.rst), the failures met while
building it in [doc/failures.rst](doc/failures.rst), and the recorded runs in
[doc/comparator_records.rst](doc/comparator_records.rst),
[doc/sampling_records.rst](doc/sampling_records.rst) and
[doc/corner_crossings.rst](doc/corner_crossings.rst).

## Use

    make          # Python environment, logic, comparator layout, then the eight DC levels at typical
    make test     # unit tests, our kit-rule check of the comparator layout, signoff run of both configurations

Both commands set themselves up. The Python packages of requirements.txt go
into a virtual environment under build/venv, made from the kit's Python
(`$PYTHON_EXE`) so that klayout.db is there too. `.ci/run` installs the system
packages and then runs `make test`. Recorded runs that are too long for CI
have their own targets (`make record-crossings`, `record-energy-split`,
`record-offset-cm`, `record-offset-split`, `record-sine`, `record-ends`), and
their results are written up in doc/.

## Tools

| Tool | What for |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with XSPICE and d_cosim | every bench, with the kit's PSP models through OSDI |
| Icarus Verilog 13 | the SAR logic, in its testbench and inside ngspice through d_cosim |
| KLayout with its Python module | the comparator layout script and our kit-rule check |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, PCells, DRC deck and standard cells |
| Python 3 with numpy, scipy and pytest | the measurements in `pleta/` and their tests, in build/venv |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: comparator, sampler, DAC array (written by pleta_cdac.py), top switches, VCM, test multiplexer, the logic's d_cosim wrapper and the top level |
| rtl/ | the SAR conversion control in SystemVerilog, and its d_cosim wrapper |
| layout/ | the comparator layout script (klayout.db and the kit's PCells) and its picture |
| benches/ | plain ngspice decks, one a figure, and the test-mode template |
| pleta/ | measurements in Python, run after the decks, and our check of two kit rules (LU.b, wide-metal spacing) |
| records/ | configurations of the recorded runs outside CI |
| tests/ | pytest tests of the measurements, the logic testbench, test cases and planted faults |
| signoff/ | the sign-off configurations (the converter, and the drawn comparator alone), the locked limits and the pending list |
| doc/ | the design, the review of the plan and the design failures met so far |

## Run times

The whole of `make test` took 16 minutes 40 seconds on 8 cores in the run
above (Python environment, pytest, the layout and our kit-rule check in under
a minute, signoff/pleta.toml 15 minutes for its benches and 69 seconds for
its planted fault, signoff/pleta_comparator.toml under a minute). signoff runs
the benches in parallel, so each figure below is the wall time of one ngspice
run on one thread while the other cores were busy. One more single-thread
simulation outside CI (the offset split record) shared the machine during the
whole run. Longest first:

| Bench | Runs | Time a run |
|---|---|---|
| dc_levels (nine conversions, 92 us) | 7 | 4.0 to 5.2 minutes |
| comparator_memory | 1 | 3.1 minutes |
| power (five conversions, 51 us) | 1 | 2.8 minutes |
| dc_ends (five conversions) | 1 | 2.5 minutes |
| testmode_change (42 us) | 1 | 2.4 minutes |
| testmode (both decks, one sample) | 9 | 1.5 to 1.7 minutes |
| comparator_offset (one sample) | 30 | 1.2 to 1.5 minutes |
| comparator_energy | 3 | 1.4 minutes |
| sampling (43 us) | 4 | 0.4 to 0.5 minutes |
| comparator_noise | 1 | 0.3 minutes |
| comparator_delay (one run a temperature) | 2 | 0.2 to 0.3 minutes |
| logic_smoke | 3 | 0.2 minutes |

Every whole-converter run now stays under the plan's 5 minutes on one thread
except the longest dc_levels run, at 5.2 minutes under full load.
