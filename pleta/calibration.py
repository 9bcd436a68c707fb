"""Foreground offset calibration on transistors: the code that the logic finds, and what it leaves."""

import os
import re

import numpy as np

from . import bench, converter, sar, testmode
from .waveform import MeasurementError

PERIOD = bench.CLOCK_PERIOD
CLOCK_DELAY = 100e-9
RESET_RELEASE = 1e-6
TRIM_BITS = 8
MIDDLE_CODE = 128
RAIL_TOLERANCE = 0.1

# CAL rises a few cycles after reset, so that the logic has seen it low, and
# is held over one cycle 11. The calibration then takes 9 trials of 17 cycles.
CAL_RISE = 3.5e-6
CAL_HOLD_CYCLES = 16
CALIBRATION_CYCLES = 9 * 17
STOP_CYCLES = 4 + CAL_HOLD_CYCLES + CALIBRATION_CYCLES + 4

SEARCH_TEMPLATE = "cal_search_template.sp"
CONVERTER_TEMPLATE = "cal_converter_template.sp"
OFFSET_DECK = "comparator_offset.sp"
LEVELS_DECK = "dc_levels.sp"

# At typical, where the model takes its parameters, the residual bench also
# converts the eight levels with the code it found and calibrates the model on
# the same sample, so that the search runs once there.
TYPICAL = "tt"

# The converter calibrates once, on the sample of the three at tt whose
# comparator offset is largest (cal_residual's samples, offset_sigma's run).
CONVERTER_SAMPLE = 2

# a 10 kHz sine at -0.5 dBFS on the pins, for the recorded calibration
SINE_FREQUENCY = 1e4
SINE_LEVEL_DB = -0.5


# Reading the code
def read_code_lines(trim_probe, trimh_probe, period):
    """Control lines that print the end of the half-step trial, DONE after it and the code then.

    The final half-step trial is the one stretch with TRIMH high, and DONE
    pulses after it. The code is read one cycle after that pulse.
    """
    lines = [
        "let half = vddc/2",
        "let t_trimh_rise = -1",
        "let t_trimh_fall = -1",
        "let t_done = -1",
        f"meas tran t_trimh_rise when {trimh_probe}=$&half rise=1 > /dev/null",
        f"meas tran t_trimh_fall when {trimh_probe}=$&half fall=1 > /dev/null",
        'echo "trimh_rise_s = $&t_trimh_rise"',
        'echo "trimh_fall_s = $&t_trimh_fall"',
        "if t_trimh_fall > 0",
        "  meas tran t_done when v(done)=$&half rise=1 from=$&t_trimh_fall > /dev/null",
        "end",
        'echo "done_s = $&t_done"',
        f"let t_read = t_done + {period:.6e}",
        "if t_done > 0",
    ]
    for bit in reversed(range(TRIM_BITS)):
        lines += [
            f"  let level_{bit} = -1",
            f"  meas tran level_{bit} find {trim_probe.format(bit)} at=$&t_read > /dev/null",
            f'  echo "trim_level_{bit} = $&level_{bit}"',
        ]
    lines.append("end")
    return "\n".join(lines)


def code_from_levels(levels, vdd):
    """The trim code from the eight line levels, each of which must sit near a rail."""
    if sorted(levels) != list(range(TRIM_BITS)):
        raise MeasurementError(f"trim levels read for bits {sorted(levels)}, all {TRIM_BITS} expected")
    code = 0
    for bit, level in levels.items():
        if level < 0:
            raise MeasurementError(f"trim line {bit} was not read")
        if RAIL_TOLERANCE * vdd < level < (1 - RAIL_TOLERANCE) * vdd:
            raise MeasurementError(f"trim line {bit} sits at {level:.3f} V, between the rails")
        code |= int(level > vdd / 2) << bit
    return code


def read_calibration(text, deck, vdd):
    """Code and end time of one calibration from its log."""
    trimh_rise = bench.figure(text, "trimh_rise_s", deck)
    trimh_fall = bench.figure(text, "trimh_fall_s", deck)
    done = bench.figure(text, "done_s", deck)
    if trimh_rise < 0 or trimh_fall < trimh_rise:
        raise MeasurementError(f"{deck}: the half-step trial never ran")
    if done < trimh_fall:
        raise MeasurementError(f"{deck}: DONE did not pulse after the half-step trial")
    levels = {bit: bench.figure(text, f"trim_level_{bit}", deck) for bit in range(TRIM_BITS)}
    return code_from_levels(levels, vdd), done


def draws(text):
    devices = {}
    for index, delvto, factuo in re.findall(r"^device (\d+) (\S+) (\S+)", text, re.MULTILINE):
        devices[int(index)] = (float(delvto), float(factuo))
    return devices


def same_draws(first, second, count, what):
    differing = testmode.compare_draws(first, second, count)
    if differing:
        raise MeasurementError(f"the comparator's mismatch differs between {what} at {len(differing)} devices")


# Trim lines held at a code
def trim_sources(code, prefix, ground):
    nets = [f"{prefix}{bit}" for bit in reversed(range(TRIM_BITS))] + [f"{prefix}h"]
    sources = [f"V{prefix.upper()}{bit} {prefix}{bit} {ground} {'{vdd}' if code >> bit & 1 else 0}"
               for bit in reversed(range(TRIM_BITS))]
    sources.append(f"V{prefix.upper()}H {prefix}h {ground} 0")
    return nets, sources


def hold_code(text, instance, ground, code):
    """Text with the comparator instance's nine trim lines moved to sources at a code."""
    pattern = re.compile(rf"^({instance}\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+)((?:\s+\S+){{9}})(\s+\S+\s+\S+\s+pleta_comparator)\s*$",
                         re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasurementError(f"no single {instance} comparator instance with nine trim lines")
    nets, sources = trim_sources(code, "held_trim", ground)
    return pattern.sub(lambda match: f"{match.group(1)} {' '.join(nets)}{match.group(3)}\n" + "\n".join(sources),
                       text)


# Decks
def stdcell():
    return os.path.join(bench.environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")


def calibration_timing():
    stop = CLOCK_DELAY + STOP_CYCLES * PERIOD
    return {
        "PERIOD": f"{PERIOD:.6e}",
        "CLOCK_DELAY": f"{CLOCK_DELAY:.6e}",
        "RESET_RELEASE": f"{RESET_RELEASE:.6e}",
        "CAL_RISE": f"{CAL_RISE:.6e}",
        "CAL_FALL": f"{CAL_RISE + CAL_HOLD_CYCLES * PERIOD:.6e}",
        "STOP": f"{stop:.6e}",
    }


def search_deck(root, rundir, header, cells, cell_text, name):
    values = dict(calibration_timing(),
                  HEADER=header, NETLIST=cells, STDCELL=stdcell(),
                  HIERARCHY=converter.cosim_hierarchy(root, rundir, cell_text),
                  VINP="{vdd/2}", VINN="{vdd/2}", INPUT="held at VDDA/2",
                  READ_CODE=read_code_lines("v(trim{})", "v(trimh)", PERIOD),
                  MISMATCH=testmode.mismatch_lines(converter.comparator_devices(cell_text), "xcmp."))
    deck = os.path.join(rundir, f"{name}.sp")
    testmode.write_deck(deck, converter.read_bench(root, SEARCH_TEMPLATE), values)
    return deck


def offset_deck(root, rundir, header, cells, cell_text, code, name):
    title, body, includes = converter.signoff_deck(root, OFFSET_DECK, header, cells)
    body = hold_code(body, "XDUT", "0", code)
    if body.count("\n.endc") != 1:
        raise MeasurementError(f"{OFFSET_DECK} has no single .endc")
    mismatch = testmode.mismatch_lines(converter.comparator_devices(cell_text), "xdut.")
    body = body.replace("\n.endc", "\n" + mismatch + "\n.endc")
    deck = os.path.join(rundir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([title] + includes + [body]))
    return deck


# Runs
def prepare(rundir):
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(testmode.spiceinit(bench.environment("PDK_ROOT")))


def run_search(root, rundir, header, cells, cell_text, name="cal_search"):
    """One calibration of the comparator by the co-simulated logic: code, end time and draws."""
    deck = search_deck(root, rundir, header, cells, cell_text, name)
    text = bench.run_deck(rundir, deck)
    code, done = read_calibration(text, deck, bench.corner_value("vdd"))
    return code, done, draws(text)


def run_offset(root, rundir, header, cells, cell_text, code, name="cal_offset"):
    """The comparator's offset in mV with its trim lines held at a code, and the draws."""
    deck = offset_deck(root, rundir, header, cells, cell_text, code, name)
    text = bench.run_deck(rundir, deck)
    return bench.figure(text, "offset_mv", deck), draws(text)


def transistor_code(rundir, root, header, cells):
    """The code that the co-simulated logic finds on the comparator at the run's corner and seed."""
    with open(cells) as handle:
        cell_text = handle.read()
    prepare(rundir)
    code, _, _ = run_search(root, rundir, header, cells, cell_text)
    return code


# Sample header for the converter's calibration
def sample_header(header, seed, path):
    """The run's header with the kit's mismatch sections and a fixed seed, for a nominal run."""
    with open(header) as handle:
        text = handle.read()
    if re.search(r"_mismatch\s*$", text, re.MULTILINE):
        raise MeasurementError("the header already draws mismatch; run this bench without samples")
    sections = (r"(cornerMOS[lh]v\.lib\s+mos_\w+)", r"(cornerRES\.lib\s+res_\w+)",
                r"(cornerCAP\.lib\s+cap_\w+)", r"(cornerHBT\.lib\s+hbt_\w+)")
    for section in sections:
        text, count = re.subn(rf"{section}\s*$", r"\1_mismatch", text, flags=re.MULTILINE)
        if count == 0:
            raise MeasurementError(f"the header has no section matching {section}")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise MeasurementError("the header holds no single seed option")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Measurements
def open_run():
    """The run's folder, header, cells and netlist, with the comparator's device count."""
    rundir, header, cells, cell_text = bench.command_netlist()
    prepare(rundir)
    return os.getcwd(), rundir, header, cells, cell_text, len(converter.comparator_devices(cell_text))


def measure_residual():
    root, rundir, header, cells, cell_text, count = open_run()
    code, done, search_draws = run_search(root, rundir, header, cells, cell_text)
    offset, offset_draws = run_offset(root, rundir, header, cells, cell_text, code)
    same_draws(search_draws, offset_draws, count, "the calibration and offset decks")
    figures = {
        "code": code,
        "calibration_us": 1e6 * done,
        "trimmed_offset_mv": offset,
        "residual_mv": abs(offset),
        "devices_compared": count,
    }
    if bench.environment("SIGNOFF_CORNER") == TYPICAL:
        figures.update(levels_with_code(root, rundir, header, cells, cell_text, code, search_draws, count))
        from . import model_bench  # which imports this module
        model = model_bench.trim_against(root, rundir, code)
        figures.update({name if name.startswith("model_") else "model_" + name: value
                        for name, value in model.items()})
    return figures


def sine_inputs(vref, frequency=SINE_FREQUENCY, level_db=SINE_LEVEL_DB):
    """Pin sources of a differential sine around VREF/2, its peak level_db below full scale (VREF)."""
    peak = vref * 10 ** (level_db / 20)
    common = vref / 2
    return (f"sin({common:g} {peak / 2:.6g} {frequency:g})",
            f"sin({common:g} {-peak / 2:.6g} {frequency:g})",
            f"a {peak:.3f} V peak differential sine at {frequency:g} Hz")


def converter_code(root, rundir, header, cells, cell_text, inputs, name):
    vinp, vinn, about = inputs
    values = dict(calibration_timing(), VINP=vinp, VINN=vinn, INPUT=about,
                  READ_CODE=read_code_lines("v(trim{})", "v(xadc.trimh)", PERIOD))
    timing = calibration_timing()
    pulse = (f"pwl(0 0 {timing['CAL_RISE']} 0 {{{timing['CAL_RISE']}+1n}} {{vdd}} "
             f"{timing['CAL_FALL']} {{vdd}} {{{timing['CAL_FALL']}+1n}} 0)")
    deck = converter.converter_deck(root, rundir, header, cells, cell_text, CONVERTER_TEMPLATE, values,
                                    name, calibrate=pulse)
    text = bench.run_deck(rundir, deck)
    code, done = read_calibration(text, deck, bench.corner_value("vdd"))
    return code, done, draws(text)


def measure_converter(sine=False):
    """The whole converter calibrates from CAL; its code against the comparator's search.

    With sine, the converter also calibrates with a full-scale sine on its pins,
    against its own code with the pins held.
    """
    root, rundir, header, cells, cell_text, count = open_run()
    if not os.environ.get("SIGNOFF_SEED"):
        header = sample_header(header, CONVERTER_SAMPLE, os.path.join(rundir, "sample_header.spice"))
    held = ("{vref/2}", "{vref/2}", "held at VREF/2")
    code_converter, done, converter_draws = converter_code(root, rundir, header, cells, cell_text, held,
                                                           "cal_converter")
    code_comparator, _, search_draws = run_search(root, rundir, header, cells, cell_text)
    same_draws(search_draws, converter_draws, count, "the converter and the comparator search")
    figures = {
        "converter_code": code_converter,
        "comparator_code": code_comparator,
        "code_diff": abs(code_converter - code_comparator),
        "calibration_us": 1e6 * done,
    }
    if sine:
        inputs = sine_inputs(bench.corner_value("vref"))
        code_sine, _, sine_draws = converter_code(root, rundir, header, cells, cell_text, inputs,
                                                  "cal_converter_sine")
        same_draws(search_draws, sine_draws, count, "the converter with the sine and the comparator search")
        figures.update(sine_code=code_sine, sine_code_diff=abs(code_sine - code_converter))
    return figures


def level_errors(pairs, vref):
    """Code errors of the levels against the ideal transfer, no offset removed."""
    if not pairs:
        raise MeasurementError("no conversions to judge")
    vd = np.array([pair[0] for pair in pairs])
    codes = np.array([pair[1] for pair in pairs])
    return codes - sar.ideal_code(vd, vref)


def levels_with_code(root, rundir, header, cells, cell_text, code, search_draws, count):
    """The eight DC levels of the whole converter with a code preloaded, no offset removed."""
    deck = converter.converter_deck(root, rundir, header, cells, cell_text, LEVELS_DECK, {}, "cal_dc_levels")
    with open(deck) as handle:
        text = handle.read()
    with open(deck, "w") as handle:
        handle.write(hold_code(text, "XCMP", "VSS", code))
    same_draws(search_draws, draws(bench.run_deck(rundir, deck)), count,
               "the comparator search and the converter")

    pairs = converter.conversions(rundir, bench.corner_value("vdd"))
    errors = level_errors(pairs, bench.corner_value("vref"))
    figures = {}
    for index, ((_, level_code), error) in enumerate(zip(pairs, errors)):
        figures[f"level_code_{index}"] = int(level_code)
        figures[f"level_error_{index}_lsb"] = int(error)
    figures["max_error_lsb"] = float(np.max(np.abs(errors)))
    return figures


def measure_temperature():
    """The code found at the run's temperature, then the offset with it at 0, 27 and 105 C."""
    root, rundir, header, cells, cell_text, count = open_run()
    code, _, search_draws = run_search(root, rundir, header, cells, cell_text)
    with open(header) as handle:
        header_text = handle.read()
    if len(re.findall(r"^\.temp\s+\S+\s*$", header_text, re.MULTILINE)) != 1:
        raise MeasurementError("the header holds no single .temp line")
    figures = {"code": code}
    for temperature in (0, 27, 105):
        moved = os.path.join(rundir, f"header_{temperature}.spice")
        with open(moved, "w") as handle:
            handle.write(re.sub(r"^\.temp\s+\S+\s*$", f".temp {temperature}", header_text, flags=re.MULTILINE))
        offset, offset_draws = run_offset(root, rundir, moved, cells, cell_text, code, f"cal_offset_{temperature}")
        same_draws(search_draws, offset_draws, count, f"the calibration and the offset deck at {temperature} C")
        figures[f"trimmed_offset_{temperature}c_mv"] = offset
    return figures


MEASURES = {
    "residual": measure_residual,
    "converter": measure_converter,
    "converter_sine": lambda: measure_converter(sine=True),
    "temperature": measure_temperature,
}


def main(arguments=None):
    bench.main_choice(MEASURES, __doc__, arguments)


if __name__ == "__main__":
    main()
