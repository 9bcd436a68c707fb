"""Parameters of the real-number model, from block simulations at the run's corner and seed."""

import os
import re

import numpy as np

from . import bench, sar, testmode
from .waveform import MeasurementError, load_wrdata, sample

BITS = 10
TRIM_BITS = 8
MIDDLE_TRIM = 1 << (TRIM_BITS - 1)
TOP_TRIM = (1 << TRIM_BITS) - 1
CELLS = testmode.CELLS

# The simulations give capacitance ratios only. The nominal unit sets the
# absolute scale, which only the kT/C noise depends on.
UNIT_CAPACITANCE = 2.13e-15

# DAC sequence, times in seconds
# A first sample at 0 V gives the input gain and the sampling pedestal. Then
# every bit gets a sample of its own, at an input that puts the top plates
# half its step either side of VCM, because the top-plate parasitic is not
# linear and a conversion decides with the plates near VCM.
TOP_RELEASE = 1.5e-6
INPUT_STEP_TIME = 2.0e-6
INPUT_STEP = 0.05
BOTTOM_RELEASE = 2.5e-6
FIRST_PHASE = 3.0e-6
PHASE = 1.6e-6
PHASE_TOP_RELEASE = 0.8e-6
PHASE_BOTTOM_RELEASE = 0.9e-6
PHASE_TOGGLE = 1.2e-6
READ_BEFORE = 10e-9
READ_TOLERANCE = 1e-4
EDGE = 1e-9
FIRST_CODE = sar.MID_CODE
NOISE_LIMIT = 0.05

NAMES = (["vdd", "vref", "temperature", "offset", "pedestal", "noise", "trim_half",
          "cap_p_dummy", "cap_n_dummy", "cap_p_parasitic", "cap_n_parasitic"]
         + [f"cap_p_{bit}" for bit in range(BITS)] + [f"cap_n_{bit}" for bit in range(BITS)]
         + [f"trim_{bit}" for bit in range(TRIM_BITS)])

# Benches that never raise CAL keep the trim at the middle code, where the
# trip point is the offset whatever the weights, so they write zeros and skip
# the trim deck. The model stops if CAL rises with these.
NO_TRIM = dict({f"trim_{bit}": 0.0 for bit in range(TRIM_BITS)}, trim_half=0.0)

COMPARATOR_PORTS = (["INP", "INN", "CLKC", "Q", "QB"] + [f"TRIM{bit}" for bit in reversed(range(TRIM_BITS))]
                    + ["TRIMH", "VDDA", "VSS"])
TRIM_CODES = (0, MIDDLE_TRIM, TOP_TRIM)


# DAC code sequence
def bit_phases(vref):
    """Per bit from the MSB down: start time, differential input, code before and after the toggle."""
    phases = []
    for index, bit in enumerate(reversed(range(BITS))):
        if bit == BITS - 1:
            before, after = sar.MID_CODE // 2 - 1, sar.MID_CODE // 2 - 1 + sar.MID_CODE
        else:
            before, after = sar.MID_CODE - 1 - (1 << bit), sar.MID_CODE - 1
        # the plates balance near code 511.5 plus the input in LSB
        balance = (before + after) / 2 - (sar.MID_CODE - 0.5)
        phases.append({
            "bit": bit,
            "start": FIRST_PHASE + index * PHASE,
            "input": balance * sar.lsb(vref),
            "before": before,
            "after": after,
        })
    return phases


def stop_time():
    return FIRST_PHASE + BITS * PHASE


def read_times(vref):
    """Instants at which the top plates are read, each at the end of a settled interval."""
    phases = bit_phases(vref)
    return {
        "released": INPUT_STEP_TIME - READ_BEFORE,
        "stepped": BOTTOM_RELEASE - READ_BEFORE,
        "first_code": FIRST_PHASE - READ_BEFORE,
        "before": [phase["start"] + PHASE_TOGGLE - READ_BEFORE for phase in phases],
        "after": [phase["start"] + PHASE - READ_BEFORE for phase in phases],
    }


# Stand-in logic
def pwl(levels, vdd):
    """A PWL source for a list of (time, high) levels, the first at time 0."""
    points = [f"0 {vdd if levels[0][1] else 0}"]
    for (time, high), (_, previous) in zip(levels[1:], levels[:-1]):
        points.append(f"{time:.6e} {vdd if previous else 0}")
        points.append(f"{time + EDGE:.6e} {vdd if high else 0}")
    return "pwl(" + " ".join(points) + ")"


def logic_standin(vdd, vref):
    """pleta_logic with its outputs from PWL sources through the same kit cells."""
    ports = ("CLK RST_N TEST CAL Q SMPB SMPB_N SMPT SMPT_N "
             + " ".join(f"DP{bit}" for bit in reversed(range(BITS))) + " "
             + " ".join(f"DN{bit}" for bit in reversed(range(BITS)))
             + " CLKC TESTEN TESTEN_N "
             + " ".join(f"DOUT{bit}" for bit in reversed(range(BITS))) + " DONE CMP "
             + " ".join(f"TRIM{bit}" for bit in reversed(range(TRIM_BITS))) + " TRIMH VDDD VSS")
    phases = bit_phases(vref)
    smpb = [(0, True), (BOTTOM_RELEASE, False)]
    smpt = [(0, True), (TOP_RELEASE, False)]
    codes = [(0, FIRST_CODE)]
    for phase in phases:
        smpb += [(phase["start"], True), (phase["start"] + PHASE_BOTTOM_RELEASE, False)]
        smpt += [(phase["start"], True), (phase["start"] + PHASE_TOP_RELEASE, False)]
        codes += [(phase["start"], phase["before"]), (phase["start"] + PHASE_TOGGLE, phase["after"])]

    # the sources drive the first inverter, so they carry the inverse
    lines = [
        "* pleta_logic stand-in: a fixed sequence, with the drivers of the real logic",
        f".subckt pleta_logic {ports}",
        f"VSMPB_N a_smpb_n VSS {pwl([(time, not high) for time, high in smpb], vdd)}",
        f"VSMPT_N a_smpt_n VSS {pwl([(time, not high) for time, high in smpt], vdd)}",
        "VTESTEN a_testen VSS 0",
        "VCLKC a_clkc VSS 0",
        "xinv_smpb SMPB a_smpb_n VDDD VSS sg13g2_inv_2",
        "xinv_smpb_n SMPB_N SMPB VDDD VSS sg13g2_inv_2",
        "xinv_smpt SMPT a_smpt_n VDDD VSS sg13g2_inv_2",
        "xinv_smpt_n SMPT_N SMPT VDDD VSS sg13g2_inv_2",
        "xinv_testen TESTEN_N a_testen VDDD VSS sg13g2_inv_2",
        "xinv_testen_n TESTEN TESTEN_N VDDD VSS sg13g2_inv_2",
        "xout_clkc CLKC a_clkc VDDD VSS sg13g2_buf_2",
    ]
    for bit in reversed(range(BITS)):
        levels = [(time, bool(code >> bit & 1)) for time, code in codes]
        lines += [
            f"VDP{bit} a_dp{bit} VSS {pwl(levels, vdd)}",
            f"xinv_dp{bit} DN{bit} a_dp{bit} VDDD VSS sg13g2_inv_2",
            f"xinv_dn{bit} DP{bit} DN{bit} VDDD VSS sg13g2_inv_2",
        ]

    # trim lines at the middle code, TRIM7 through an inverter as in the logic
    lines += ["VTRIM7_N a_trim7_n VSS 0", "xinv_trim7 TRIM7 a_trim7_n VDDD VSS sg13g2_inv_1"]
    for line in [f"trim{bit}" for bit in reversed(range(TRIM_BITS - 1))] + ["trimh"]:
        lines += [f"V{line.upper()} a_{line} VSS 0", f"xbuf_{line} {line.upper()} a_{line} VDDD VSS sg13g2_buf_1"]
    lines += [f"RDOUT{bit} DOUT{bit} VSS 1meg" for bit in range(BITS)]
    lines += ["RDONE DONE VSS 1meg", "RCMP CMP VSS 1meg", "XCQ Q VSS cparasitic c=3f", ".ends pleta_logic"]
    return "\n".join(lines)


def input_sources(vref):
    """Both pins around VREF/2: 0 V, a step while the bottom plates track, then each bit's input."""
    levels = [(0, 0.0), (INPUT_STEP_TIME, 2 * INPUT_STEP)]
    levels += [(phase["start"], phase["input"]) for phase in bit_phases(vref)]
    lines = []
    for name, sign in (("VINP_SRC vinp_src", 1), ("VINN_SRC vinn_src", -1)):
        points = [f"0 {vref / 2:.9g}"]
        for (time, value), (_, previous) in zip(levels[1:], levels[:-1]):
            points.append(f"{time:.6e} {vref / 2 + sign * previous / 2:.9g}")
            points.append(f"{time + EDGE:.6e} {vref / 2 + sign * value / 2:.9g}")
        lines.append(f"{name} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines)


# DAC weights from the top-plate record
def dac_weights(wave, vref):
    """Each side's input gain and bit ratios C_i/C_total, and the differential sampling pedestal.

    The P array's plates follow DP and the N array's follow DN, so a DP bit
    that rises moves TOPP up by its ratio times VREF and TOPN down by its own.
    """
    for name in ("v(xadc.topp)", "v(xadc.topn)", "v(vinp_src)", "v(vinn_src)"):
        if name not in wave:
            raise MeasurementError(f"missing waveform {name}")
    time = wave["time"]
    reads = read_times(vref)

    def at(name, key):
        return sample(time, wave[name], reads[key])

    step_p = float(at("v(vinp_src)", "stepped")[0] - at("v(vinp_src)", "released")[0])
    step_n = float(at("v(vinn_src)", "stepped")[0] - at("v(vinn_src)", "released")[0])
    if abs(step_p) < 0.5 * INPUT_STEP or abs(step_n) < 0.5 * INPUT_STEP:
        raise MeasurementError("the input step is missing from the record")
    gain_p = float(at("v(xadc.topp)", "stepped")[0] - at("v(xadc.topp)", "released")[0]) / step_p
    gain_n = float(at("v(xadc.topn)", "stepped")[0] - at("v(xadc.topn)", "released")[0]) / step_n

    order = list(reversed(range(BITS)))
    ratio_p = np.zeros(BITS)
    ratio_n = np.zeros(BITS)
    ratio_p[order] = (at("v(xadc.topp)", "after") - at("v(xadc.topp)", "before")) / vref
    ratio_n[order] = -(at("v(xadc.topn)", "after") - at("v(xadc.topn)", "before")) / vref

    # A bit without capacitance is a design fault for the model to show, but a
    # step against its bit, or bits that add up to half the gain, is a wrong reading.
    for side, gain, ratios in (("P", gain_p, ratio_p), ("N", gain_n, ratio_n)):
        if not 0.5 < gain <= 1.0:
            raise MeasurementError(f"{side} input gain {gain:.4g} is outside 0.5 to 1")
        if ratios[BITS - 1] <= 0 or np.any(ratios < -READ_TOLERANCE):
            raise MeasurementError(f"{side} bit steps have the wrong sign: {ratios}")
        if not -READ_TOLERANCE < gain - ratios.sum() < 0.01:
            raise MeasurementError(f"{side} dummy ratio {gain - ratios.sum():.4g} is not one small unit")

    # Differential top plate at the first code against what the ratios predict
    # from the sampled pins. The rest is charge injection and leakage, which
    # the model takes as part of the comparator offset.
    bits = np.array([FIRST_CODE >> bit & 1 for bit in range(BITS)], dtype=float)
    sampled_p = float(at("v(vinp_src)", "released")[0])
    sampled_n = float(at("v(vinn_src)", "released")[0])
    predicted = (vref * ratio_p @ bits - gain_p * sampled_p) - (vref * ratio_n @ (1 - bits) - gain_n * sampled_n)
    measured = float(at("v(xadc.topp)", "first_code")[0] - at("v(xadc.topn)", "first_code")[0])
    return {
        "gain_p": gain_p,
        "gain_n": gain_n,
        "ratio_p": ratio_p,
        "ratio_n": ratio_n,
        "pedestal": measured - predicted,
    }


def capacitances(weights):
    """Absolute capacitances for the model, scaled so that the sampled array is 1024 nominal units."""
    values = {}
    for side in ("p", "n"):
        gain = weights[f"gain_{side}"]
        ratios = weights[f"ratio_{side}"]
        total = 1024 * UNIT_CAPACITANCE / gain
        for bit in range(BITS):
            values[f"cap_{side}_{bit}"] = float(ratios[bit] * total)
        values[f"cap_{side}_dummy"] = float((gain - ratios.sum()) * total)
        values[f"cap_{side}_parasitic"] = float((1 - gain) * total)
    return values


# Parameter files
def write_parameters(path, values):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in NAMES:
            handle.write(f"{name} {values[name]:.9e}\n")


def read_parameters(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for words in lines:
        if len(words) != 2:
            raise MeasurementError(f"{path}: unreadable line {' '.join(words)}")
        try:
            values[words[0]] = float(words[1])
        except ValueError as error:
            raise MeasurementError(f"{path}: {words[0]} is not a number") from error
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: parameters missing: {', '.join(missing)}")
    return values


# Block decks
def block_deck(source, header, cells):
    """A signoff deck of ours with the run's header and cells included after its title line."""
    with open(source) as handle:
        title, _, body = handle.read().partition("\n")
    return "\n".join([title, f".include {header}", f".include {cells}", body])


def run_block(rundir, root, bench_deck, header, cells, retries=False):
    name = os.path.basename(bench_deck)
    deck = os.path.join(rundir, name if name.startswith("model_") else "model_" + name)
    with open(deck, "w") as handle:
        handle.write(block_deck(os.path.join(root, "benches", bench_deck), header, cells))
    return bench.run_deck(rundir, deck, retries=retries), deck


def comparator_offset(rundir, root, header, cells):
    """Offset in volts at the comparator input, by the bisection of the offset bench."""
    text, deck = run_block(rundir, root, "comparator_offset.sp", header, cells)
    return 1e-3 * bench.figure(text, "offset_mv", deck)


def comparator_noise(rundir, root, header, cells):
    """Comparator noise in volts rms, the .noise estimate at the corner's temperature.

    It is referred to the comparator input, so the model adds it to the
    top-plate difference, after the attenuation of the top-plate parasitic.
    """
    text, deck = run_block(rundir, root, "comparator_noise.sp", header, cells)
    return plausible_noise(1e-3 * bench.figure(text, "noise_mv", deck), deck)


def plausible_noise(noise, deck):
    # A preamp held at the wrong level gives .noise almost no gain to refer
    # through, and an estimate of hundreds of volts, which the model would
    # take as a comparator that decides at random.
    if not 0 < noise < NOISE_LIMIT:
        raise MeasurementError(f"{deck}: a noise estimate of {1e3 * noise:.4g} mV rms is not a measurement")
    return noise


# Trim array
def comparator_ports(cell_text):
    """The port names of pleta_comparator in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", cell_text)
    found = re.findall(r"^\.subckt\s+pleta_comparator\b(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} definitions of pleta_comparator found, one expected")
    return [port.upper() for port in found[0].split() if "=" not in port]


def trim_trips(text, deck):
    """Trip points in volts at codes 0, 128 and 255 from the log of the trim deck."""
    return {code: 1e-3 * bench.figure(text, f"trip_mv_{code}", deck) for code in TRIM_CODES}


def trim_weights(trips):
    """Binary weights from the ends of the array, and what the middle code shows of them.

    Only trip(255) - trip(0) is taken. The weights are assumed binary, each bit
    2**k steps and TRIMH half a step; the middle code tells how far bit 7 is
    from 128 steps.
    """
    if sorted(trips) != sorted(TRIM_CODES):
        raise MeasurementError(f"trip points read at codes {sorted(trips)}, {list(TRIM_CODES)} expected")
    step = (trips[TOP_TRIM] - trips[0]) / TOP_TRIM
    if not step > 0:
        raise MeasurementError(f"the trim array does not raise the trip point: step {1e3 * step:.4g} mV")
    values = {f"trim_{bit}": float((1 << bit) * step) for bit in range(TRIM_BITS)}
    values["trim_half"] = float(step / 2)
    figures = {
        "trim_step_mv": 1e3 * step,
        "trim_down_mv": 1e3 * (trips[MIDDLE_TRIM] - trips[0]),
        "trim_up_mv": 1e3 * (trips[TOP_TRIM] - trips[MIDDLE_TRIM]),
        "trim_middle_steps": float((trips[MIDDLE_TRIM] - trips[0]) / step - MIDDLE_TRIM),
        "trip_middle_mv": 1e3 * trips[MIDDLE_TRIM],
    }
    return values, figures


def check_trim_ports(cell_text):
    ports = comparator_ports(cell_text)
    if ports != COMPARATOR_PORTS:
        raise MeasurementError("pleta_comparator does not have the trim lines of the deck: ports " + " ".join(ports))


def comparator_trim(rundir, root, header, cells, cell_text):
    """Trim weights and figures, by the bisection of benches/model_trim.sp at three codes."""
    check_trim_ports(cell_text)
    # The trim deck runs a transient a trial and retries a stopped one with a finer step.
    text, deck = run_block(rundir, root, "model_trim.sp", header, cells, retries=True)
    return trim_weights(trim_trips(text, deck))


def dac_record(rundir, root, header, cells, cell_text, vdd, vref):
    with open(os.path.join(root, "benches", "model_dac_template.sp")) as handle:
        template = handle.read()
    hierarchy = testmode.hierarchy(root, cell_text)
    # the real logic's d_cosim subcircuit is replaced by the stand-in
    hierarchy = re.sub(r"\.subckt pleta_logic .*?\.ends pleta_logic", "", hierarchy,
                       flags=re.IGNORECASE | re.DOTALL)
    if re.search(r"\.subckt\s+pleta_logic\b", hierarchy, re.IGNORECASE):
        raise MeasurementError("the real logic could not be left out of the DAC deck")
    values = {
        "HEADER": header,
        "NETLIST": cells,
        "STDCELL": stdcell(),
        "HIERARCHY": hierarchy,
        "LOGIC": logic_standin(vdd, vref),
        "INPUTS": input_sources(vref),
        "STOP": f"{stop_time():.6e}",
    }
    deck = os.path.join(rundir, "model_dac.sp")
    testmode.write_deck(deck, template, values)
    bench.run_deck(rundir, deck)
    return load_wrdata(os.path.join(rundir, "model_dac.dat"))


def stdcell():
    return os.path.join(bench.environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")


def measure_blocks(rundir, root, trim=False):
    """Every block simulation for one corner and seed; returns the model parameters and figures.

    The trim deck runs only where the model calibrates (trim=True).
    """
    header = bench.environment("SIGNOFF_HEADER")
    cells = bench.environment("SIGNOFF_NETLIST")
    vdd = bench.corner_value("vdd")
    vref = bench.corner_value("vref")
    temperature = bench.corner_value("temp")
    with open(cells) as handle:
        cell_text = handle.read()
    if trim:
        check_trim_ports(cell_text)
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(testmode.spiceinit(bench.environment("PDK_ROOT")))

    weights = dac_weights(dac_record(rundir, root, header, cells, cell_text, vdd, vref), vref)
    offset = comparator_offset(rundir, root, header, cells)
    noise = comparator_noise(rundir, root, header, cells)

    values = {
        "vdd": vdd,
        "vref": vref,
        "temperature": temperature + 273.15,
        "offset": offset,
        "pedestal": weights["pedestal"],
        "noise": noise,
    }
    values.update(capacitances(weights))
    values.update(NO_TRIM)
    figures = {
        "offset_mv": 1e3 * offset,
        "pedestal_mv": 1e3 * weights["pedestal"],
        "noise_mv": 1e3 * noise,
        "gain_p": weights["gain_p"],
        "gain_n": weights["gain_n"],
        "msb_ratio_p": float(weights["ratio_p"][BITS - 1]),
        "msb_ratio_n": float(weights["ratio_n"][BITS - 1]),
        "lsb_ratio_p": float(weights["ratio_p"][0]),
        "lsb_ratio_n": float(weights["ratio_n"][0]),
    }
    if trim:
        trim_values, trim_figures = comparator_trim(rundir, root, header, cells, cell_text)
        values.update(trim_values)
        figures.update(trim_figures)
    return values, figures
