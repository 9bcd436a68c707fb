"""Long records on the model: code-density linearity and the spectrum of the SNDR sine."""

import math
import os

import numpy as np

from . import bench, model_bench, model_params, sar, sndr
from .waveform import MeasurementError

RECORDS = os.path.join("build", "records", "model")

# Code density from a sine a little beyond full scale, so that both end codes
# are hit. About 160 hits land on a code at mid-scale, and more towards the ends.
DENSITY_POINTS = 1 << 18
DENSITY_CYCLES = 4099
DENSITY_OVERDRIVE = 1.02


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


def main(arguments=None):
    bench.main_choice({"linearity": linearity, "spectrum": spectrum}, __doc__, arguments)


if __name__ == "__main__":
    main()
