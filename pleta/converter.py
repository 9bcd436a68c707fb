"""Decks of the whole converter: the logic built from source, the fixture, and a body deck."""

import os
import re

from . import bench, netlist, sar, testmode
from .waveform import MeasurementError, load_wrdata

COSIM_SOURCES = ("rtl/pleta_sar_cosim.sv", "rtl/pleta_sar_logic.sv")
FIXTURE = "converter_fixture.spice"
LEVELS = 9


def comparator_devices(cell_text):
    devices = netlist.mos_paths(cell_text, "pleta_comparator")
    if not devices:
        raise MeasurementError("the comparator has no kit MOS devices")
    return devices


def read_bench(root, name):
    with open(os.path.join(root, "benches", name)) as handle:
        return handle.read()


def signoff_deck(root, name, header, cells):
    """One of our signoff decks with the run's header and cells included after its title line."""
    title, _, body = read_bench(root, name).partition("\n")
    return title, body, [f".include {header}", f".include {cells}"]


def cosim_hierarchy(root, rundir, cell_text):
    """Levels above the leaf cells, with the logic built from source into the run folder."""
    cosim = os.path.join(rundir, "pleta_sar_cosim.vvp")
    bench.run_logged(["iverilog", "-g2012", "-s", "pleta_sar_cosim", "-o", cosim]
                     + [os.path.join(root, source) for source in COSIM_SOURCES],
                     os.path.join(rundir, "cosim_build.log"), rundir, bench.DECK_TIMEOUT)
    hierarchy = testmode.hierarchy(root, cell_text)
    built = os.path.join(root, "build", "rtl", "pleta_sar_cosim.vvp")
    if built not in hierarchy:
        raise MeasurementError("the logic subcircuit no longer names build/rtl/pleta_sar_cosim.vvp")
    # ngspice lowercases the deck, sim_args too, so the logic is named relative
    # to the run folder, where ngspice runs, and not by a path that may hold capitals.
    return hierarchy.replace(built, os.path.basename(cosim))


def converter_deck(root, rundir, header, cells, cell_text, body_name, values, name, calibrate=None):
    """A deck of the whole converter: the fixture, and a body that includes it.

    calibrate, where given, is the waveform of the CAL source, which the fixture holds low.
    """
    title, body, includes = signoff_deck(root, body_name, header, cells)
    body = netlist.substitute(body, values)
    included = rf"^\.include \$ROOT/benches/{re.escape(FIXTURE)}\n"
    if not re.search(included, body, re.MULTILINE):
        raise MeasurementError(f"{body_name} does not include the converter fixture")
    body = re.sub(included, "", body, flags=re.MULTILINE)

    fixture = read_bench(root, FIXTURE)
    fixture = re.sub(r"^\.include \$ROOT/spice/\S+\n", "", fixture, flags=re.MULTILINE)
    if calibrate:
        pulse = f"VCAL cal_src 0 {calibrate}"
        if len(re.findall(r"^VCAL cal_src 0 0$", fixture, re.MULTILINE)) != 1:
            raise MeasurementError(f"{FIXTURE} does not hold CAL low through one VCAL source")
        fixture = re.sub(r"^VCAL cal_src 0 0$", pulse, fixture, flags=re.MULTILINE)
    fixture = fixture.replace("$PDK_ROOT", bench.environment("PDK_ROOT"))
    if body.count("\n.endc") != 1:
        raise MeasurementError(f"{body_name} has no single .endc")
    mismatch = testmode.mismatch_lines(comparator_devices(cell_text), "xadc.xcmp.")
    body = body.replace("\n.endc", "\n" + mismatch + "\n.endc")
    text = "\n".join([title] + includes + [cosim_hierarchy(root, rundir, cell_text), fixture, body])
    text = text.replace("$ROOT", root)
    if "$" in re.sub(r"\$&\w+", "", text.split(".control", 1)[0]):
        raise MeasurementError("a variable is left in the converter deck")
    deck = os.path.join(rundir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    return deck


def conversions(rundir, vdd, record="dc_levels.dat", count=LEVELS):
    """(differential input, code) of each conversion of a levels deck."""
    wave = load_wrdata(os.path.join(rundir, record))
    instants, vd = sar.sampled_inputs(wave, vdd)
    done_times, codes = sar.read_codes(wave, vdd)
    pairs = sar.pair_conversions(instants, vd, done_times, codes, bench.CLOCK_PERIOD)
    if len(pairs) != count:
        raise MeasurementError(f"{len(pairs)} conversions found on the transistors, {count} expected")
    return pairs
