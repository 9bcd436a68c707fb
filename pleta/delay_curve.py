"""Comparator delay against differential input, from the table that its deck writes."""

import csv

from . import bench
from .waveform import MeasurementError

HEADER = ["input_mv", "delay_ns"]
POINTS = 22


def read_table(path, points=POINTS):
    """Rows of (input in mV, delay in ns); every magnitude must come with both signs."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != HEADER:
        raise MeasurementError(f"{path}: no header line '{' '.join(HEADER)}'")
    rows = []
    for words in lines[1:]:
        if len(words) != 2:
            raise MeasurementError(f"{path}: row '{' '.join(words)}' does not have two columns")
        try:
            input_mv, delay_ns = float(words[0]), float(words[1])
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
        if not delay_ns > 0:
            raise MeasurementError(f"{path}: delay {delay_ns} ns at {input_mv} mV is not positive")
        rows.append((input_mv, delay_ns))
    if len(rows) != points:
        raise MeasurementError(f"{path}: {len(rows)} points, {points} expected")
    magnitudes = sorted(abs(value) for value, _ in rows if value > 0)
    if magnitudes != sorted(-value for value, _ in rows if value < 0):
        raise MeasurementError(f"{path}: the positive and negative inputs do not pair up")
    return rows


def slowest(rows, magnitude_mv):
    """The longer delay of the two signs at the magnitude nearest the one asked for."""
    nearest = min((abs(value) for value, _ in rows), key=lambda value: abs(value - magnitude_mv))
    return max(delay for value, delay in rows if abs(value) == nearest)


def measure_file(path, temp, table=None):
    rows = read_table(path)
    if table is not None:
        with open(table, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["input_mv", "delay_ns", "temp_c"])
            for input_mv, delay_ns in sorted(rows):
                writer.writerow([f"{input_mv:.4g}", f"{delay_ns:.4g}", f"{temp:g}"])
    return {f"delay_{label}_ns": slowest(rows, value)
            for label, value in (("0p3mv", 0.3), ("1mv", 1.0), ("10mv", 10.0), ("100mv", 100.0))}


def measure():
    return measure_file(bench.run_file("delay_curve.txt"), bench.corner_value("temp"),
                        bench.run_file("delay_curve.csv"))


if __name__ == "__main__":
    bench.main(measure)
