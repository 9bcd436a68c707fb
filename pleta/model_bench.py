"""Model benches: SNDR on the model, and the model's DC codes and calibration against the transistors."""

import os
import re

import numpy as np

from . import bench, calibration, converter, model_params, sndr
from .waveform import MeasurementError

MODEL_SOURCES = ("model/pleta_model_run.sv", "model/pleta_model.sv", "rtl/pleta_sar_logic.sv")
TIMEOUT = 1500


def run(command, rundir, log):
    return bench.run_logged(command, os.path.join(rundir, log), rundir, TIMEOUT)


def compile_model(root, rundir):
    target = os.path.join(rundir, "pleta_model_run.vvp")
    sources = [os.path.join(root, source) for source in MODEL_SOURCES]
    run(["iverilog", "-g2012", "-s", "pleta_model_run", "-o", target] + sources, rundir, "model_build.log")
    return target


def simulate(root, rundir, parameters, seed, inputs, name, extra=(), program=None):
    program = program or compile_model(root, rundir)
    params = os.path.join(rundir, f"{name}.params")
    model_params.write_parameters(params, parameters)
    input_file = os.path.join(rundir, f"{name}_inputs.txt")
    code_file = os.path.join(rundir, f"{name}_codes.txt")
    with open(input_file, "w") as handle:
        handle.write("".join(f"{value:.12e}\n" for value in inputs))
    if os.path.exists(code_file):
        os.remove(code_file)
    run(["vvp", "-n", program, f"+params={params}", f"+seed={seed}",
         f"+inputs={input_file}", f"+codes={code_file}"] + list(extra), rundir, f"{name}.log")
    _, codes = sndr.read_codes(code_file)
    if codes.size != len(inputs):
        raise MeasurementError(f"the model gave {codes.size} codes for {len(inputs)} inputs")
    return codes


def run_model(root, rundir, parameters, seed, inputs, name, program=None):
    """Codes of the model for one differential input a conversion."""
    return simulate(root, rundir, parameters, seed, inputs, name, program=program)


def read_calibration(path):
    """Code and trip point in volts that a calibration on the model wrote."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(rows) != 1 or len(rows[0]) != 2:
        raise MeasurementError(f"{path}: one line of code and trip point expected")
    try:
        code, trip = int(rows[0][0]), float(rows[0][1])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not 0 <= code <= model_params.TOP_TRIM or not np.isfinite(trip):
        raise MeasurementError(f"{path}: code {code} or trip point {trip} out of range")
    return code, trip


def calibrate_model(root, rundir, parameters, seed, name, inputs=(0.0,), program=None):
    """A calibration on the model, then a conversion of each input: code, trip point and codes."""
    result = os.path.join(rundir, f"{name}_trim.txt")
    if os.path.exists(result):
        os.remove(result)
    codes = simulate(root, rundir, parameters, seed, inputs, name, [f"+calibrate={result}"], program)
    code, trip = read_calibration(result)
    return code, trip, codes


def seed():
    """The run's seed: the sample's, or in a run without mismatch the one in the header."""
    text = os.environ.get("SIGNOFF_SEED")
    if not text:
        with open(bench.environment("SIGNOFF_HEADER")) as handle:
            found = re.findall(r"^\.options?\b.*\bseed=(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise MeasurementError("SIGNOFF_SEED is not set and the header holds no single seed")
        text = found[0]
    try:
        return int(text)
    except ValueError as error:
        raise MeasurementError(f"the seed {text} is not an integer") from error


# SNDR
def measure_sndr():
    root = os.getcwd()
    rundir = bench.environment("SIGNOFF_DIR")
    parameters, figures = model_params.measure_blocks(rundir, root)
    inputs = sndr.sine_inputs(parameters["vref"])
    model_seed = seed()
    codes = run_model(root, rundir, parameters, model_seed, inputs, "model_sndr")
    result = sndr.analyse(codes)
    return dict(result, model_seed=model_seed, **figures)


# Model against the transistors
def transistor_levels(root, rundir, header, cells, cell_text, vdd):
    deck = converter.converter_deck(root, rundir, header, cells, cell_text, "dc_levels.sp", {},
                                    "model_match_dc_levels")
    bench.run_deck(rundir, deck)
    pairs = converter.conversions(rundir, vdd)
    return np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs])


def compare(levels, transistor, model):
    """Worst code difference of the model against the transistors, with both codes there."""
    transistor = np.asarray(transistor)
    model = np.asarray(model)
    if transistor.size == 0 or transistor.size != model.size or transistor.size != len(levels):
        raise MeasurementError("the code lists do not match the levels")
    difference = model - transistor
    worst = int(np.argmax(np.abs(difference)))
    return {
        "max_code_diff_lsb": float(abs(difference[worst])),
        "worst_level_v": float(levels[worst]),
        "worst_code_transistor": int(transistor[worst]),
        "worst_code_model": int(model[worst]),
    }


def measure_match():
    root = os.getcwd()
    rundir, header, cells, cell_text = bench.command_netlist()
    parameters, figures = model_params.measure_blocks(rundir, root)
    levels, transistor = transistor_levels(root, rundir, header, cells, cell_text, parameters["vdd"])

    # ngspice's devices are silent in a transient, so the model compares
    # without its noise and kT/C draws. With them, a level at a code centre
    # lies about one noise sigma from both code edges and flips at random.
    parameters = dict(parameters, noise=0.0, temperature=0.0)
    model_seed = seed()
    model = run_model(root, rundir, parameters, model_seed, levels, "model_match")
    result = compare(levels, transistor, model)
    for index, (code_transistor, code_model) in enumerate(zip(transistor, model)):
        result[f"code_transistor_{index}"] = int(code_transistor)
        result[f"code_model_{index}"] = int(code_model)
    return dict(result, model_seed=model_seed, **figures)


# Calibration against the transistors
def trim_against(root, rundir, transistor_code):
    """The model's calibration at the run's corner and seed, against the code the transistors found."""
    parameters, figures = model_params.measure_blocks(rundir, root, trim=True)

    # Without noise, as in model_match: the transistors are silent in a
    # transient, so every one of their 16 decisions a trial agrees.
    parameters = dict(parameters, noise=0.0, temperature=0.0)
    model_seed = seed()
    model_code, trip, _ = calibrate_model(root, rundir, parameters, model_seed, "model_trim")
    return dict({
        "model_code": model_code,
        "transistor_code": transistor_code,
        "code_diff": abs(model_code - transistor_code),
        "model_residual_mv": 1e3 * abs(trip),
        "model_seed": model_seed,
    }, **figures)


def measure_trim():
    """The search on the transistors, then the model's calibration on the same sample."""
    root = os.getcwd()
    rundir, header, cells, _ = bench.command_netlist()
    return trim_against(root, rundir, calibration.transistor_code(rundir, root, header, cells))


def main(arguments=None):
    bench.main_choice({"sndr": measure_sndr, "match": measure_match, "trim": measure_trim}, __doc__, arguments)


if __name__ == "__main__":
    main()
