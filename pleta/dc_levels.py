"""Worst code error of the eight DC levels after removing the mid-code offset."""

import numpy as np

from . import bench, sar
from .waveform import MeasurementError, load_wrdata

LEVELS = 9


def measure_file(path, vdd, vref):
    wave = load_wrdata(path)
    instants, vd = sar.sampled_inputs(wave, vdd)
    done_times, codes = sar.read_codes(wave, vdd)
    pairs = sar.pair_conversions(instants, vd, done_times, codes, bench.CLOCK_PERIOD)
    if len(pairs) != LEVELS:
        raise MeasurementError(f"{len(pairs)} conversions found, {LEVELS} expected")
    errors = sar.level_errors(pairs, vref)
    figures = {"conversions": len(pairs)}
    for index, ((level, code), error) in enumerate(zip(pairs, errors)):
        figures[f"code_{index}"] = code
        figures[f"error_{index}_lsb"] = int(error)
    figures["max_error_lsb"] = float(np.max(np.abs(errors)))
    return figures


def measure():
    return measure_file(bench.run_file("dc_levels.dat"), bench.corner_value("vdd"), bench.corner_value("vref"))


if __name__ == "__main__":
    bench.main(measure)
