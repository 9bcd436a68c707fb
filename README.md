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

Every figure below comes from the schematic netlists (no block is drawn yet).
All of them were made by one run of `make test` (pytest, then
`signoff run signoff/pleta.toml`) in a clean clone of commit e5f7e33, on
2026-12-25, with CI's settings (an empty HOME and CI=true). Its circuits,
benches and configuration are the ones in this tree. An earlier run on
03410f5 gave the same figures. The run ended SIGNOFF OPEN, with every failure on the
pending list.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| dc_levels: eight levels, error after the mid-code offset | at most 2 LSB | 0 LSB | tt, ss_cold, ff_hot | schematic |
| function_typical | at most 2 LSB | 0 LSB | tt | schematic |
| testmode_trip: test-mode trip less the comparator's offset | at most 1 mV | 0.195 mV worst | tt, ss_cold, ff_hot, 3 samples each | schematic |
| power: VDDA and VREF at 100 kS/s | at most 4 uW | 0.76 uW | tt | schematic |
| decision_time at 1 mV | at most 100 ns | 8.3 ns (0 C), 7.4 ns (105 C) | ss_cold | schematic |
| comparator_energy | at most 150 fJ | 140 fJ | tt | schematic |
| offset_sigma | at most 6 mV | 2.31 mV | tt, 30 samples | schematic |
| comparator_noise (stretch), an estimate from .noise | at most 0.35 LSB | 0.43 LSB, unmet | tt at 105 C | schematic |
| logic_power (stretch, no limit) | | not measured | | needs the flow's gate netlist |
| model_match, sndr, sndr_stretch | | not built | | the model comes later |
| logic_bench, logic_reset, flow rows | | not built | | the bench and the flow come later |

The project's own rows, from the design review and from the crossings of the
ranges, came out of the same run:

| Row | Limit | Figure | Where |
|---|---|---|---|
| dc_levels_low_supply | at most 2 LSB | 0 LSB | ff_hot at 1.08 V |
| comparator_single_evaluation (evaluations a CLKC pulse at 1 mV, 10 mV, 0.5 V) | exactly 1 | 1 | tt, ss_cold, ff_hot |
| comparator_polarity (wrong decisions at +-1 mV and +-0.2 mV) | 0 | 0 | ss_cold at 0 and 105 C |
| comparator_memory | at most 0.1 mV | 0.007 mV | tt |
| testmode_change_codes (+0.3 V, TEST raised in cycle 2) | at most 1 LSB | 0 LSB (665 each time) | tt |
| testmode_change_span (TESTEN high) | 12 cycles | 12 cycles | tt |
| sampling_settling (full-scale step, 1.25 us of tracking) | at most 0.25 LSB | 0.0007 LSB | tt, ss_cold, ff_hot |
| dac_transfer | at most 0.25 LSB | 0.023 LSB | tt, ss_cold, ff_hot |
| top_plate_droop (first trial code held for 8 us) | at most 0.25 LSB | 0.24 (tt), 0.04 (ss_cold), 0.82 LSB (ff_hot), unmet | tt, ss_cold, ff_hot |
| top_plate_droop_low_supply | at most 0.25 LSB | 1.48 LSB, unmet | ff_hot at 1.08 V |
| logic_cosim (the co-simulated logic against its cycle table) | 0 errors | 0 | tt, ss_cold, ff_hot |

The planted fault (tests/faults/) makes comparator_energy fail, as it must.
Open items, with their best figures and reasons, are listed in
[signoff/pending](signoff/pending), which `make test` prints at the end. The
design is described in [doc/design.rst](doc/design.rst), the review of the plan
in [doc/design_review.rst](doc/design_review.rst), and the failures met while
building it in [doc/failures.rst](doc/failures.rst).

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

The whole of `make test` took 14 minutes 39 seconds on 8 cores in the run
above. signoff runs the benches in parallel, so each figure below is the wall
time of one ngspice run on one thread while the other cores were busy.

| Bench | Simulated | Time a run |
|---|---|---|
| dc_levels (nine conversions) | 92 us | 4.1 to 6.1 minutes |
| power (five conversions) | 51 us | 3.4 minutes |
| testmode_change | 42 us | 2.2 minutes |
| testmode (both decks, one sample) | 25 us each | 1.5 to 1.7 minutes |
| comparator_offset (one sample) | | 0.9 to 1.4 minutes |
| comparator_memory | | 2.3 minutes |
| sampling | 43 us | 0.4 to 0.6 minutes |

The plan asks for every whole-converter run to stay under 5 minutes on one
thread. dc_levels at tt (6.1 minutes) and ss_cold (6.0 minutes) are over that
under full load. A looser tolerance (reltol=1e-3) halved the time, but stalled
at ss_cold with a timestep too small on the comparator's FN node
(doc/failures.rst), so every deck runs at reltol=1e-4.
