"""Long records on the model: code-density linearity, the spectrum of the SNDR sine, and the
offset left after calibration."""

import math
import os

import numpy as np

from . import bench, model_bench, model_params, sar, sndr
from .waveform import MeasurementError

RECORDS = os.path.join("build", "records", "model")
CALIBRATION_RECORDS = os.path.join("build", "records", "model-cal")

# Code density from a sine a little beyond full scale, so that both end codes
# are hit. About 160 hits land on a code at mid-scale, and more towards the ends.
DENSITY_POINTS = 1 << 18
DENSITY_CYCLES = 4099
DENSITY_OVERDRIVE = 1.02


# Calibration residual
# Offsets are drawn from the sigma of the offset_sigma row (30 extracted
# samples at tt) with a fixed seed, so both temperatures see the same offsets.
CALIBRATION_SAMPLES = 200
OFFSET_SIGMA = 3.07e-3
OFFSET_SEED = 1
RESIDUAL_LIMIT = 0.5e-3


def density_inputs(vref, points=DENSITY_POINTS, cycles=DENSITY_CYCLES):
    phase = 2 * math.pi * np.arange(points) * cycles / points + 0.1
    return DENSITY_OVERDRIVE * vref * np.sin(phase)


def code_density(codes, bits=sar.BITS):
    """DNL and INL in LSB of codes 1 to 2**bits - 2, from the histogram of a sine.

    A sine of centre c and amplitude A falls below level T with probability
    acos((c - T) / A) / pi, so the cumulative count up to each code gives its
    lower transition in units of A. The widths are normalised to their mean and
    the INL is taken against the line through both ends.
    """
    codes = np.asarray(codes)
    count = 1 << bits
    if codes.size == 0 or np.any((codes < 0) | (codes >= count)):
        raise MeasurementError("codes lie outside the converter's range")
    hits = np.bincount(codes, minlength=count)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the sine does not reach both end codes")
    cumulative = np.cumsum(hits)[:-1] / codes.size
    transitions = -np.cos(math.pi * cumulative)
    widths = np.diff(transitions)
    dnl = widths / widths.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])[:-1]
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    inner = np.arange(1, count - 1)
    return inner, dnl, inl, hits


def run_name(corner):
    seed = os.environ.get("SIGNOFF_SEED")
    return f"{corner}-sample{seed}" if seed else f"{corner}-nominal"


def folder(root, corner):
    path = os.path.join(root, RECORDS, run_name(corner))
    os.makedirs(path, exist_ok=True)
    return path


def convert(inputs, name):
    """Block simulations at the run's corner and seed, then the model on the inputs for its VREF."""
    root = os.getcwd()
    rundir = bench.environment("SIGNOFF_DIR")
    parameters, figures = model_params.measure_blocks(rundir, root)
    codes = model_bench.run_model(root, rundir, parameters, model_bench.seed(),
                                  inputs(parameters["vref"]), name)
    return codes, folder(root, bench.environment("SIGNOFF_CORNER")), figures


def linearity():
    codes, records, figures = convert(density_inputs, "model_linearity")
    inner, dnl, inl, hits = code_density(codes)
    path = os.path.join(records, "linearity.csv")
    with open(path, "w") as handle:
        handle.write("code,dnl_lsb,inl_lsb\n")
        handle.writelines(f"{code},{d:.5f},{i:.5f}\n" for code, d, i in zip(inner, dnl, inl))
    worst_dnl = sar.worst(dnl)
    worst_inl = sar.worst(inl)
    return dict({
        "dnl_worst_lsb": worst_dnl,
        "dnl_worst_code": int(inner[np.argmax(np.abs(dnl))]),
        "inl_worst_lsb": worst_inl,
        "inl_worst_code": int(inner[np.argmax(np.abs(inl))]),
        "missing_codes": int(np.sum(hits[1:-1] == 0)),
        "fewest_hits": int(hits[1:-1].min()),
    }, **figures)


def spectrum():
    codes, records, figures = convert(sndr.sine_inputs, "model_spectrum")
    result = sndr.analyse(codes)
    bins, frequency, level = sndr.spectrum_dbfs(codes)
    path = os.path.join(records, "spectrum.csv")
    with open(path, "w") as handle:
        handle.write("bin,frequency_hz,dbfs\n")
        handle.writelines(f"{b},{f:.3f},{d:.3f}\n" for b, f, d in zip(bins, frequency, level))
    harmonics = {}
    for harmonic in (2, 3):
        index = (harmonic * sndr.CYCLES) % sndr.POINTS
        index = min(index, sndr.POINTS - index)
        harmonics[f"hd{harmonic}_dbc"] = float(level[index] - level[sndr.CYCLES])
    spurs = np.delete(level[1:], sndr.CYCLES - 1)
    return dict(result, sfdr_db=float(level[sndr.CYCLES] - spurs.max()), **harmonics, **figures)


def offset_draws(count=CALIBRATION_SAMPLES, sigma=OFFSET_SIGMA, seed=OFFSET_SEED):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def residual_summary(residuals, limit=RESIDUAL_LIMIT):
    """Worst, 99th percentile and mean of the trip points left, in mV, and the count over the limit."""
    residuals = np.abs(np.asarray(residuals, dtype=float))
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise MeasurementError("no residual offsets, or one that is not a number")
    return {
        "residual_worst_mv": 1e3 * float(residuals.max()),
        "residual_p99_mv": 1e3 * float(np.percentile(residuals, 99)),
        "residual_mean_mv": 1e3 * float(residuals.mean()),
        "residual_over_limit": int(np.sum(residuals > limit)),
        "residual_limit_mv": 1e3 * limit,
        "samples": int(residuals.size),
    }


def calibration_folder(root):
    name = f"{bench.environment('SIGNOFF_CORNER')}-{bench.corner_value('temp'):g}C"
    path = os.path.join(root, CALIBRATION_RECORDS, name)
    os.makedirs(path, exist_ok=True)
    return path


def residual():
    """The model calibrates once for each drawn offset, with the block simulations' trim and noise."""
    root = os.getcwd()
    rundir = bench.environment("SIGNOFF_DIR")
    parameters, figures = model_params.measure_blocks(rundir, root, trim=True)
    program = model_bench.compile_model(root, rundir)
    rows = []
    for index, offset in enumerate(offset_draws()):
        code, trip, _ = model_bench.calibrate_model(root, rundir, dict(parameters, offset=float(offset)),
                                                    index + 1, "model_calibration", program=program)
        rows.append((index + 1, offset, code, trip))

    path = os.path.join(calibration_folder(root), "residual.csv")
    with open(path, "w") as handle:
        handle.write("seed,offset_mv,code,residual_mv\n")
        handle.writelines(f"{seed},{1e3 * offset:.5f},{code},{1e3 * trip:.5f}\n"
                          for seed, offset, code, trip in rows)
    codes = [row[2] for row in rows]
    return dict(residual_summary([row[3] for row in rows]),
                code_min=min(codes), code_max=max(codes), **figures)


def main(arguments=None):
    bench.main_choice({"linearity": linearity, "spectrum": spectrum, "residual": residual}, __doc__, arguments)


if __name__ == "__main__":
    main()
