"""Worst code error of DC levels after removing the mid-code offset."""

import argparse

import numpy as np

from . import bench, sar
from .waveform import MeasurementError, load_wrdata

LEVELS = 9


def measure_file(path, vdd, vref, levels=LEVELS):
    wave = load_wrdata(path)
    instants, vd = sar.sampled_inputs(wave, vdd)
    done_times, codes = sar.read_codes(wave, vdd)
    pairs = sar.pair_conversions(instants, vd, done_times, codes, bench.CLOCK_PERIOD)
    if len(pairs) != levels:
        raise MeasurementError(f"{len(pairs)} conversions found, {levels} expected")
    errors = sar.level_errors(pairs, vref)
    figures = {"conversions": len(pairs)}
    for index, ((level, code), error) in enumerate(zip(pairs, errors)):
        figures[f"code_{index}"] = code
        figures[f"error_{index}_lsb"] = int(error)
    figures["max_error_lsb"] = float(np.max(np.abs(errors)))
    return figures


def measure(record="dc_levels.dat", levels=LEVELS):
    return measure_file(bench.run_file(record), bench.corner_value("vdd"), bench.corner_value("vref"), levels)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="dc_levels.dat", help="wrdata file in the run folder")
    parser.add_argument("--conversions", type=int, default=LEVELS, help="conversions the deck makes, 0 V first")
    options = parser.parse_args(arguments)
    bench.main(lambda: measure(options.record, options.conversions))


if __name__ == "__main__":
    main()
