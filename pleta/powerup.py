"""Codes after power-up: the first conversion that stays within 1 LSB of the settled code."""

import csv

import numpy as np

from . import bench, sar
from .waveform import MeasurementError, load_wrdata, sample

VCM = "v(xadc.vcm)"
TOLERANCE_LSB = 1
# the last conversions must agree before their code counts as settled
SETTLED_RUN = 3


def settling(codes, tolerance=TOLERANCE_LSB, run=SETTLED_RUN):
    """The settled code and the index of the first conversion after which every code stays within tolerance."""
    codes = np.asarray(codes, dtype=int)
    if codes.size < run + 1:
        raise MeasurementError(f"{codes.size} conversions, at least {run + 1} needed to see the code settle")
    settled = int(codes[-1])
    tail = codes[-run:]
    if np.any(np.abs(tail - settled) > tolerance):
        raise MeasurementError(f"the last {run} codes {tail.tolist()} have not settled")
    outside = np.nonzero(np.abs(codes - settled) > tolerance)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    return settled, first


def measure_file(path, vdd, table=None):
    wave = load_wrdata(path, required=[VCM])
    done_times, codes = sar.read_codes(wave, vdd)
    settled, first = settling(codes)
    vcm = sample(wave["time"], wave[VCM], done_times)
    if table is not None:
        with open(table, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["conversion", "done_us", "code", "vcm_v"])
            for index, (when, code, level) in enumerate(zip(done_times, codes, vcm)):
                writer.writerow([index + 1, f"{1e6 * when:.4f}", int(code), f"{level:.5f}"])
    return {
        "conversions": int(codes.size),
        "settled_code": settled,
        "first_code": int(codes[0]),
        "first_settled_conversion": first + 1,
        "first_settled_us": float(1e6 * done_times[first]),
        "vcm_at_first_settled_v": float(vcm[first]),
        "vcm_final_v": float(vcm[-1]),
    }


def measure():
    return measure_file(bench.run_file("powerup.dat"), bench.corner_value("vdd"), bench.run_file("powerup_codes.csv"))


if __name__ == "__main__":
    bench.main(measure)
