"""Test-mode trip point of the converter against the comparator's own offset."""

import os
import re

from . import bench, netlist
from .bench import run_deck  # noqa: F401
from .waveform import MeasurementError

PERIOD = 1 / 1.2e6
CLOCK_DELAY = 100e-9
RESET_RELEASE = 1e-6
SETTLE_CYCLES = 18
STEPS = 12
FIRST_STEP = 0.016
CELLS = ("pleta_comparator", "pleta_sampler", "pleta_cdac", "pleta_topswitch", "pleta_vcm", "pleta_testmux")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PORTS = ("vinp vinn clk rst_n test cal " + " ".join(f"dout{bit}" for bit in range(9, -1, -1)) + " done cmp "
         + " ".join(f"trim{bit}" for bit in range(7, -1, -1)) + " vdda vddd vref 0")

# Both decks come from one template, with the comparator as the first instance,
# because the kit draws mismatch in expansion order: only then does a seed give
# the comparator the same devices in both.
COMPARATOR = {
    "DUT": "XCMP vinp vinn clkc q qb vdda 0 0 0 0 0 0 0 0 vdda 0 pleta_comparator",
    "FIXTURE": "\n".join([
        "* clock and loads as the converter gives them",
        "XCLKC clkc clk vddd 0 sg13g2_inv_2",
        "XWCLKC clkc 0 cparasitic c=20f",
        "XLQ q_load q vddd 0 sg13g2_inv_1",
        "XLQB qb_load qb vddd 0 sg13g2_inv_1",
    ]),
    "PROBE": "v(q)",
    "SAVE": "v(q)",
    "CHECK_READY": 'echo "ready = 1"',
    "PREFIX": "xcmp.",
}

CONVERTER = {
    "DUT": f"XADC {PORTS} pleta_adc",
    "FIXTURE": "",
    "PROBE": "v(cmp)",
    "SAVE": "v(cmp) v(xadc.testen)",
    "CHECK_READY": "\n".join([
        "let testen_level = v(xadc.testen)[length(time) - 1]",
        "if testen_level > vcm",
        '  echo "ready = 1"',
        "else",
        '  echo "ready = 0"',
        "end",
    ]),
    "PREFIX": "xadc.xcmp.",
}


def mismatch_lines(devices, prefix):
    lines = []
    for index, (path, model) in enumerate(devices):
        name = netlist.device_name(prefix + path, model)
        lines += [
            f"let delvto_{index} = @{name}[delvto]",
            f"let factuo_{index} = @{name}[factuo]",
            f'echo "device {index} $&delvto_{index} $&factuo_{index}"',
        ]
    return "\n".join(lines)


def spiceinit(pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    return "\n".join(lines) + "\n"


def hierarchy(root, cell_text):
    """The levels above the leaf cells, with $ROOT made absolute, and any leaf the netlist lacks."""
    parts = []
    for cell in CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\b", cell_text, re.IGNORECASE | re.MULTILINE):
            parts.append(f".include {os.path.join(root, 'spice', cell + '.spice')}")
    for name in ("pleta_logic.spice", "pleta_adc.spice"):
        with open(os.path.join(root, "spice", name)) as handle:
            parts.append(handle.read().replace("$ROOT", root))
    return "\n".join(parts)


def write_deck(path, template, values):
    with open(path, "w") as handle:
        handle.write(netlist.substitute(template, values))


def parse_log(text, deck):
    ready = re.findall(r"^ready = (\d)", text, re.MULTILINE)
    if ready != ["1"]:
        raise MeasurementError(f"{deck}: test mode was not on when the search began")
    trip = re.findall(r"^trip_mv = (\S+)", text, re.MULTILINE)
    if len(trip) != 1:
        raise MeasurementError(f"{deck}: no trip point printed")
    devices = {}
    for index, delvto, factuo in re.findall(r"^device (\d+) (\S+) (\S+)", text, re.MULTILINE):
        devices[int(index)] = (float(delvto), float(factuo))
    return float(trip[0]), devices


def compare_draws(reference, converter, count):
    if len(reference) != count or len(converter) != count:
        raise MeasurementError(f"mismatch read for {len(reference)} and {len(converter)} of {count} devices")
    return [index for index in range(count) if reference[index] != converter[index]]


def trip_error(trip, offset):
    return abs(trip - offset)


def measure():
    root = os.getcwd()
    rundir, header, cells, cell_text = bench.command_netlist()
    devices = netlist.mos_paths(cell_text, "pleta_comparator")
    if not devices:
        raise MeasurementError("the comparator has no kit MOS devices")

    with open(os.path.join(root, "benches", "testmode_template.sp")) as handle:
        template = handle.read()
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(bench.environment("PDK_ROOT")))

    first_read = CLOCK_DELAY + SETTLE_CYCLES * PERIOD + 100e-9
    common = {
        "HEADER": header,
        "NETLIST": cells,
        "STDCELL": os.path.join(bench.environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref",
                                "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"),
        "PERIOD": f"{PERIOD:.6e}",
        "CLOCK_DELAY": f"{CLOCK_DELAY:.6e}",
        "RESET_RELEASE": f"{RESET_RELEASE:.6e}",
        "FIRST_READ": f"{first_read:.6e}",
        "FIRST_STEP": FIRST_STEP,
        "STEPS": STEPS,
        "STOP": f"{first_read + (STEPS + 2) * PERIOD:.6e}",
    }

    results = {}
    transients = 0
    for kind, setup, extra in (("comparator", COMPARATOR, ""), ("converter", CONVERTER, hierarchy(root, cell_text))):
        values = dict(common, KIND=kind, EXTRA=extra,
                      MISMATCH=mismatch_lines(devices, setup["PREFIX"]),
                      **{key: value for key, value in setup.items() if key != "PREFIX"})

        def write(method, attempt):
            deck = os.path.join(rundir, f"testmode_{kind}.sp" if attempt == 0 else f"testmode_{kind}_{attempt + 1}.sp")
            write_deck(deck, template, dict(values, METHOD=method))
            return deck

        text, runs = bench.run_methods(rundir, write)
        results[kind] = parse_log(text, f"testmode_{kind}")
        transients += runs

    offset, reference = results["comparator"]
    trip, converter = results["converter"]
    differing = compare_draws(reference, converter, len(devices))
    if differing:
        names = ", ".join(devices[index][0] for index in differing)
        raise MeasurementError(f"the comparator's mismatch differs between the decks at {names}")
    return {
        "offset_mv": offset,
        "trip_mv": trip,
        "trip_error_mv": trip_error(trip, offset),
        "devices_compared": len(devices),
        "transients": transients,
    }


if __name__ == "__main__":
    bench.main(measure)
