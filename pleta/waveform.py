"""Reading ngspice wrdata files and finding edges in them."""

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform is missing, garbled or does not contain what a measurement needs."""


def load_wrdata(path, required=()):
    """Load a file written by ngspice's wrdata with wr_vecnames and wr_singlescale set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    if not header or header[0].lower() != "time":
        raise MeasurementError(f"{path}: no header line starting with time")
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: rows do not match the {len(header)} columns of the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: a value is not a number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")

    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    return columns


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated between samples."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    """Times at which signal crosses threshold downwards."""
    return rising_edges(time, -signal, -threshold)


def sample(time, signal, at):
    """Values of signal at the given times, by linear interpolation."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("a sampling time lies outside the simulated interval")
    return np.interp(at, time, signal)
