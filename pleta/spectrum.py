"""Harmonic distortion of a coherently sampled sine, from the held top-plate difference."""

import math

import numpy as np

from . import bench
from .waveform import MeasurementError, load_wrdata

# must match benches/sampler_sine.sp
POINTS = 64
CYCLES = 7
PERIOD = 12 * bench.CLOCK_PERIOD

# At ss_cold the 5th and 7th come out above the 3rd, so THD runs to the 9th.
HARMONICS = range(2, 10)
LEAKAGE_LIMIT_DBC = -60.0


def harmonic_bin(harmonic, cycles, points):
    """The FFT bin that a harmonic folds into."""
    index = (harmonic * cycles) % points
    return min(index, points - index)


def amplitudes(samples):
    """Amplitude of every bin of a real record, so that a sine of amplitude A reads A."""
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    spectrum[0] /= 2
    if len(samples) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def dbc(value, reference):
    return 20 * math.log10(max(value, 1e-300) / reference)


def analyse(samples, cycles=CYCLES, points=POINTS):
    """Fundamental and harmonics of a record that holds exactly `cycles` periods of the input."""
    samples = np.asarray(samples, dtype=float)
    if samples.size != points:
        raise MeasurementError(f"{samples.size} samples, {points} expected")
    if math.gcd(cycles, points) != 1:
        raise MeasurementError(f"{cycles} cycles in {points} points repeat the same samples")

    spectrum = amplitudes(samples)
    fundamental = spectrum[cycles]
    if fundamental <= 0 or np.argmax(spectrum[1:]) + 1 != cycles:
        raise MeasurementError(f"bin {cycles} does not hold the largest tone")

    # A record that is not coherent smears the fundamental into its neighbours.
    harmonic_bins = {harmonic_bin(h, cycles, points) for h in HARMONICS}
    for neighbour in (cycles - 1, cycles + 1):
        if neighbour not in harmonic_bins and dbc(spectrum[neighbour], fundamental) > LEAKAGE_LIMIT_DBC:
            raise MeasurementError(
                f"bin {neighbour} is at {dbc(spectrum[neighbour], fundamental):.1f} dBc, "
                "so the record is not coherent")

    levels = {h: spectrum[harmonic_bin(h, cycles, points)] for h in HARMONICS}
    total = math.sqrt(sum(level ** 2 for level in levels.values()))
    return {
        "fundamental_v": float(fundamental),
        "hd2_dbc": dbc(levels[2], fundamental),
        "hd3_dbc": dbc(levels[3], fundamental),
        "thd_dbc": dbc(total, fundamental),
    }


def measure_file(path, cycles=CYCLES, points=POINTS, period=PERIOD):
    record = load_wrdata(path, required=["held"])
    spacing = np.diff(record["time"])
    if spacing.size and np.max(np.abs(spacing - period)) > 1e-3 * period:
        raise MeasurementError(f"{path}: samples are not {period:.4g} s apart")
    return analyse(record["held"], cycles, points)


def measure():
    return measure_file(bench.run_file("sampler_sine.dat"))


if __name__ == "__main__":
    bench.main(measure)
