"""Average supply, reference and logic power over whole conversions."""

# The deck integrates each source current itself (ngspice integ), so that the
# linearised record keeps every charge spike that a coarse grid would lose.

import os
import re
from typing import NamedTuple

import numpy as np

from . import bench, flow, gates, netlist, testmode
from .waveform import MeasurementError, load_wrdata, rising_edges, sample

SUPPLIES = {"vdda": "charge_vdda", "vref": "charge_vref", "vddd": "charge_vddd"}

# With the logic on transistors a microsecond takes about 14 s to simulate,
# so the deck runs one whole conversion after the first, from the first DONE
# to the second.
CYCLES = 23.5
SKIP = 0


class Setting(NamedTuple):
    """Words of the deck's .options line and the transient's step limit."""
    options: str
    max_step: str

    def __str__(self):
        return f"{self.options} and a {self.max_step} step limit"


# Settings in the order tried: a transient that stops with a timestep too
# small runs again with the next (bench.run_methods). Gear at the deck's 20 ns
# step ran through in the CI run of 187752c. On a drawing without the decided
# latch's NMOS keeper (.ci/run of 0361882), gear and trap at 20 ns stopped at
# the clock edge of 11.77 us on FN, gear with 0.01 fF on every node at 9.27 us
# and trap with it at 19.69 us on THB, and gear with a 5 ns step limit ran
# through, but held one decision at -0.15 mV balanced for its whole CLKC pulse
# (doc/failures.rst), so it comes after gear at 20 ns.
SETTINGS = (Setting(bench.GEAR, "20n"), Setting(bench.GEAR, "5n"), Setting(bench.TRAP, "20n"),
            Setting(bench.TRAP_CSHUNT, "20n"))
# One transient took 16.5 minutes in the CI run of 187752c and ran past the
# decks' 25 minute limit on a slower machine (.ci/run of 1bb9297).
TIMEOUT = 3600


def average_power(time, charge, volts, start, stop):
    """Mean power from a source whose ngspice current, and so its charge, is negative when it delivers."""
    if stop <= start:
        raise MeasurementError("empty averaging window")
    delivered = -np.diff(sample(time, charge, [start, stop]))[0]
    return volts * delivered / (stop - start)


def conversion_window(time, done, vdd, skip=1):
    """From the DONE after the first skip conversions to the last DONE: whole conversions only."""
    edges = rising_edges(time, done, vdd / 2)
    if edges.size < skip + 2:
        raise MeasurementError(f"{edges.size} DONE pulses, at least {skip + 2} needed")
    return edges[skip], edges[-1], edges.size - 1 - skip


def measure_file(path, vdd, vref, skip=SKIP):
    wave = load_wrdata(path, required=["v(done)", *SUPPLIES.values()])
    time = wave["time"]
    start, stop, conversions = conversion_window(time, wave["v(done)"], vdd, skip)
    watts = {name: average_power(time, wave[column], vref if name == "vref" else vdd, start, stop)
             for name, column in SUPPLIES.items()}
    return {
        "conversions": conversions,
        "vdda_uw": watts["vdda"] * 1e6,
        "vref_uw": watts["vref"] * 1e6,
        "analog_uw": (watts["vdda"] + watts["vref"]) * 1e6,
        "logic_uw": watts["vddd"] * 1e6,
    }


def hierarchy(root, cell_text):
    """The top level, and any leaf cell that the configured netlist lacks."""
    parts = []
    for cell in testmode.CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\b", cell_text, re.IGNORECASE | re.MULTILINE):
            parts.append(f".include {os.path.join(root, 'spice', cell + '.spice')}")
    parts.append(f".include {os.path.join(root, 'spice', 'pleta_adc.spice')}")
    return "\n".join(parts)


def write_logic(root, rundir, stdcell):
    """The flow's synthesis in the run folder, its gate netlist written as pleta_logic."""
    verilog = flow.synthesise(root, rundir)
    texts = []
    for path in (verilog, stdcell, os.path.join(root, "spice", "pleta_logic.spice")):
        with open(path) as handle:
            texts.append(handle.read())
    logic = os.path.join(rundir, "pleta_logic_gates.spice")
    with open(logic, "w") as handle:
        handle.write(gates.logic_subcircuit(*texts, source="the flow's synthesis (1_2_yosys.v)"))
    return logic


def measure():
    """The whole converter with the logic as the flow's gates on transistors."""
    root = os.getcwd()
    rundir = bench.environment("SIGNOFF_DIR")
    pdk_root = bench.environment("PDK_ROOT")
    cells = bench.environment("SIGNOFF_NETLIST")
    stdcell = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    with open(cells) as handle:
        cell_text = handle.read()

    logic = write_logic(root, rundir, stdcell)
    with open(os.path.join(root, "benches", "power.sp")) as handle:
        template = handle.read()
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(testmode.spiceinit(pdk_root))

    def write_deck(method, attempt):
        deck = os.path.join(rundir, "power.sp" if attempt == 0 else f"power_{attempt + 1}.sp")
        with open(deck, "w") as handle:
            handle.write(netlist.substitute(template, {
                "HEADER": bench.environment("SIGNOFF_HEADER"), "NETLIST": cells, "STDCELL": stdcell,
                "LOGIC": logic, "HIERARCHY": hierarchy(root, cell_text), "CYCLES": CYCLES,
                "METHOD": method.options, "MAX_STEP": method.max_step}))
        return deck

    _, transients = bench.run_methods(rundir, write_deck, SETTINGS, timeout=TIMEOUT)
    figures = measure_file(os.path.join(rundir, "power.dat"), bench.corner_value("vdd"), bench.corner_value("vref"))
    figures["transients"] = transients
    return figures


if __name__ == "__main__":
    bench.main(measure)
