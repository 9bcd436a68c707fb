"""Model benches: SNDR on the model, and the model's DC codes against the transistors."""

import os
import re

import numpy as np

from . import bench, model_params, sar, sndr, testmode
from .waveform import MeasurementError, load_wrdata

MODEL_SOURCES = ("model/pleta_model_run.sv", "model/pleta_model.sv", "rtl/pleta_sar_logic.sv")
COSIM_SOURCES = ("rtl/pleta_sar_cosim.sv", "rtl/pleta_sar_logic.sv")
TIMEOUT = 1500


def run(command, rundir, log):
    return bench.run_logged(command, os.path.join(rundir, log), rundir, TIMEOUT)


def compile_model(root, rundir):
    target = os.path.join(rundir, "pleta_model_run.vvp")
    sources = [os.path.join(root, source) for source in MODEL_SOURCES]
    run(["iverilog", "-g2012", "-s", "pleta_model_run", "-o", target] + sources, rundir, "model_build.log")
    return target


def run_model(root, rundir, parameters, seed, inputs, name):
    """Codes of the model for one differential input a conversion."""
    program = compile_model(root, rundir)
    params = os.path.join(rundir, f"{name}.params")
    model_params.write_parameters(params, parameters)
    input_file = os.path.join(rundir, f"{name}_inputs.txt")
    code_file = os.path.join(rundir, f"{name}_codes.txt")
    with open(input_file, "w") as handle:
        handle.write("".join(f"{value:.12e}\n" for value in inputs))
    if os.path.exists(code_file):
        os.remove(code_file)
    run(["vvp", "-n", program, f"+params={params}", f"+seed={seed}",
         f"+inputs={input_file}", f"+codes={code_file}"], rundir, f"{name}.log")
    _, codes = sndr.read_codes(code_file)
    if codes.size != len(inputs):
        raise MeasurementError(f"the model gave {codes.size} codes for {len(inputs)} inputs")
    return codes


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
def converter_deck(root, rundir, header, cells, cell_text):
    """The eight DC levels of benches/dc_levels.sp on the whole converter, through the run's cells."""
    cosim = os.path.join(rundir, "pleta_sar_cosim.vvp")
    run(["iverilog", "-g2012", "-s", "pleta_sar_cosim", "-o", cosim]
        + [os.path.join(root, source) for source in COSIM_SOURCES], rundir, "cosim_build.log")
    hierarchy = testmode.hierarchy(root, cell_text)
    if "build/rtl/pleta_sar_cosim.vvp" not in hierarchy:
        raise MeasurementError("the logic subcircuit no longer names build/rtl/pleta_sar_cosim.vvp")
    hierarchy = hierarchy.replace(os.path.join(root, "build/rtl/pleta_sar_cosim.vvp"), cosim)

    with open(os.path.join(root, "benches", "converter_fixture.spice")) as handle:
        fixture = handle.read()
    fixture = re.sub(r"^\.include \$ROOT/spice/\S+\n", "", fixture, flags=re.MULTILINE)
    fixture = fixture.replace("$PDK_ROOT", bench.environment("PDK_ROOT")).replace("$ROOT", root)
    with open(os.path.join(root, "benches", "dc_levels.sp")) as handle:
        title, _, body = handle.read().partition("\n")
    included = r"^\.include \$ROOT/benches/converter_fixture\.spice\n"
    if not re.search(included, body, re.MULTILINE):
        raise MeasurementError("benches/dc_levels.sp no longer includes the converter fixture")
    body = re.sub(included, "", body, flags=re.MULTILINE)
    if "$" in fixture + body:
        raise MeasurementError("a variable is left in the converter deck")

    deck = os.path.join(rundir, "model_match_dc_levels.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([title, f".include {header}", f".include {cells}", hierarchy, fixture, body]))
    return deck


def transistor_levels(root, rundir, header, cells, cell_text, vdd):
    deck = converter_deck(root, rundir, header, cells, cell_text)
    testmode.run_deck(rundir, deck)
    wave = load_wrdata(os.path.join(rundir, "dc_levels.dat"))
    instants, vd = sar.sampled_inputs(wave, vdd)
    done_times, codes = sar.read_codes(wave, vdd)
    pairs = sar.pair_conversions(instants, vd, done_times, codes, bench.CLOCK_PERIOD)
    if len(pairs) != 9:
        raise MeasurementError(f"{len(pairs)} conversions found on the transistors, 9 expected")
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


def main(arguments=None):
    bench.main_choice({"sndr": measure_sndr, "match": measure_match}, __doc__, arguments)


if __name__ == "__main__":
    main()
