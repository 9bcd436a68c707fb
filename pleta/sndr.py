"""SNDR and spectrum of a coherently sampled sine, from the converter's codes."""

import math

import numpy as np

from .sar import BITS
from .waveform import MeasurementError

POINTS = 4096
CYCLES = 409
FULL_SCALE = 1 << (BITS - 1)

# Bins beside the tone that a coherent record leaves at the noise floor. A
# tone a tenth of a bin off puts about -30 dBc into its neighbours.
NEIGHBOURS = 3
LEAKAGE_LIMIT_DBC = -60.0


def power_spectrum(codes):
    """Power of every bin of a real record, in codes squared, so that a sine of amplitude A reads A**2 / 2."""
    spectrum = np.abs(np.fft.rfft(codes)) ** 2 * 2 / len(codes) ** 2
    spectrum[0] /= 2
    if len(codes) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def check_record(codes, cycles, points):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size != points:
        raise MeasurementError(f"{codes.size} codes, {points} expected")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("a code is not finite")
    if math.gcd(cycles, points) != 1:
        raise MeasurementError(f"{cycles} cycles in {points} points repeat the same samples")
    if not 0 < cycles < points // 2:
        raise MeasurementError(f"{cycles} cycles do not fit below Nyquist in {points} points")
    return codes


def analyse(codes, cycles=CYCLES, points=POINTS):
    """SNDR of a record that holds exactly `cycles` periods of the input."""
    codes = check_record(codes, cycles, points)
    spectrum = power_spectrum(codes - codes.mean())
    signal = spectrum[cycles]
    if signal <= 0 or np.argmax(spectrum[1:]) + 1 != cycles:
        raise MeasurementError(f"bin {cycles} does not hold the largest tone")

    for neighbour in range(cycles - NEIGHBOURS, cycles + NEIGHBOURS + 1):
        if neighbour == cycles:
            continue
        level = 10 * math.log10(max(spectrum[neighbour], 1e-300) / signal)
        if level > LEAKAGE_LIMIT_DBC:
            raise MeasurementError(f"bin {neighbour} is at {level:.1f} dBc, so the record is not coherent")

    noise = spectrum[1:].sum() - signal
    if noise <= 0:
        raise MeasurementError("the record holds no noise or distortion at all")
    sndr = 10 * math.log10(signal / noise)
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "signal_dbfs": 10 * math.log10(signal / (FULL_SCALE ** 2 / 2)),
    }


def spectrum_dbfs(codes, cycles=CYCLES, points=POINTS, sample_rate=100e3):
    """Bins, their frequencies and their levels in dBFS (a full-scale sine reads 0 dBFS)."""
    codes = check_record(codes, cycles, points)
    spectrum = power_spectrum(codes - codes.mean())
    bins = np.arange(spectrum.size)
    levels = 10 * np.log10(np.maximum(spectrum, 1e-30) / (FULL_SCALE ** 2 / 2))
    return bins, bins * sample_rate / points, levels


def read_codes(path):
    """Codes of a model run: lines of index, input in volts and code, in conversion order."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path}: no codes")
    if any(len(row) != 3 for row in rows):
        raise MeasurementError(f"{path}: a line does not hold index, input and code")
    try:
        index = np.array([int(row[0]) for row in rows])
        inputs = np.array([float(row[1]) for row in rows])
        codes = np.array([int(row[2]) for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not np.array_equal(index, np.arange(index.size)):
        raise MeasurementError(f"{path}: conversions are missing or out of order")
    if np.any((codes < 0) | (codes >= 1 << BITS)):
        raise MeasurementError(f"{path}: a code lies outside 0 to {(1 << BITS) - 1}")
    return inputs, codes


def sine_inputs(vref, amplitude_dbfs=-0.5, cycles=CYCLES, points=POINTS):
    """Differential inputs of a coherent sine, one a conversion, phase chosen off the code edges."""
    amplitude = vref * 10 ** (amplitude_dbfs / 20)
    phase = 2 * math.pi * np.arange(points) * cycles / points + 0.3
    return amplitude * np.sin(phase)


def measure_file(path, cycles=CYCLES, points=POINTS):
    inputs, codes = read_codes(path)
    return analyse(codes, cycles, points)
