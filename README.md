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

Every figure below comes from the schematic netlists (no block is drawn yet) in
the run named beside it. Runs named `signoff run` are the whole sign-off run,
`signoff run signoff/pleta.toml` on the tree as committed with this README
(2026-12-25); the others are single benches run with `signoff sim` during design.

| Row | Limit | Figure | Corners | Source and run |
|---|---|---|---|---|
| dc_levels (eight levels, after the mid-code offset) | at most 2 LSB | RESULT | tt, ss_cold, ff_hot | schematic, signoff run |
| function_typical | at most 2 LSB | RESULT | tt | schematic, signoff run |
| testmode_trip | at most 1 mV | RESULT | tt, ss_cold, ff_hot, 3 samples | schematic, signoff run |
| power (VDDA and VREF) | at most 4 uW | RESULT | tt | schematic, signoff run |
| decision_time at 1 mV | at most 100 ns | RESULT | ss_cold at 0 and 105 C | schematic, signoff run |
| comparator_energy | at most 150 fJ | RESULT | tt | schematic, signoff run |
| offset_sigma | at most 6 mV | RESULT | tt, 30 samples | schematic, signoff run |
| comparator_noise (stretch, estimate from .noise) | at most 0.35 LSB | RESULT | tt at 105 C | schematic, signoff run |
| model_match, sndr, sndr_stretch | | not built | | the model comes later |
| logic_bench, logic_reset, flow rows, logic_power | | not built | | the flow comes later |

The project's own rows (design-review findings and the crossings of the ranges)
are in signoff/pleta.toml and are printed by the same run.

Open items, with their best figures and reasons, are listed in
[signoff/pending](signoff/pending), which `make test` prints at the end.

## Use

    make          # builds the co-simulated logic and converts the eight DC levels at typical
    make test     # unit tests of the measurements, the logic testbench and signoff run

`make test` is what CI runs (`.ci/run` installs the Python packages first).

## Tools

| Tool | What for |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with XSPICE and d_cosim | every bench, with the kit's PSP models through OSDI |
| Icarus Verilog 13 | the SAR logic, in its testbench and inside ngspice through d_cosim |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and standard cells |
| Python 3 with numpy, scipy and pytest | the measurements in `pleta/` and their tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: comparator, sampler, DAC array (written by pleta_cdac.py), top switches, VCM, test multiplexer, the logic's d_cosim wrapper and the top level |
| rtl/ | the SAR conversion control in SystemVerilog, and its d_cosim wrapper |
| benches/ | plain ngspice decks, one a figure, and the test-mode template |
| pleta/ | measurements in Python, run after the decks |
| tests/ | pytest tests of the measurements, the logic testbench, test cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design failures met so far |

## Run times

RUNTIMES
