"""Conversions around a spell in test mode agree with a plain conversion of the same input."""

import numpy as np

from . import bench, sar
from .waveform import MeasurementError, falling_edges, load_wrdata, rising_edges

CONVERSIONS = 3
TESTEN = "v(xadc.testen)"


def measure_file(path, vdd):
    wave = load_wrdata(path, required=[TESTEN])
    done_times, codes = sar.read_codes(wave, vdd)
    if codes.size != CONVERSIONS:
        raise MeasurementError(f"{codes.size} conversions found, {CONVERSIONS} expected")
    time = wave["time"]
    rises = rising_edges(time, wave[TESTEN], vdd / 2)
    falls = falling_edges(time, wave[TESTEN], vdd / 2)
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"TESTEN rose {rises.size} and fell {falls.size} times, once each expected")
    # TESTEN rises at the very edge that loads the interrupted conversion
    if not done_times[1] - bench.CLOCK_PERIOD / 2 < rises[0] < done_times[2]:
        raise MeasurementError("test mode did not lie between the interrupted and the next conversion")
    reference = codes[0]
    return {
        "code_reference": int(reference),
        "code_interrupted": int(codes[1]),
        "code_after": int(codes[2]),
        "code_diff_lsb": int(np.max(np.abs(codes[1:] - reference))),
        "testen_high_cycles": float((falls[0] - rises[0]) / bench.CLOCK_PERIOD),
    }


def measure():
    return measure_file(bench.run_file("testmode_change.dat"), bench.corner_value("vdd"))


if __name__ == "__main__":
    bench.main(measure)
