import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

PERIOD = 1 / 1.2e6
VDD = 1.2


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def conversion_record(levels, codes, step=5e-9, done_name="v(done)"):
    """A converter record: each level sampled at SMPT falling, its code on DOUT at the next DONE.

    Conversion k samples at (12 k + 0.5) periods and raises DONE for one
    period at (12 k + 11) periods, as the logic does.
    """
    time = np.arange(0, (12 * len(levels) + 13) * PERIOD, step)
    cycle = time / PERIOD
    smpt = np.zeros_like(time)
    done = np.zeros_like(time)
    vinp = np.full_like(time, 0.5)
    vinn = np.full_like(time, 0.5)
    bits = np.zeros((10, time.size))
    for index, (level, code) in enumerate(zip(levels, codes)):
        start = 12 * index
        smpt[(cycle >= start - 1) & (cycle < start + 0.5)] = VDD
        track = cycle >= start - 1
        vinp[track] = 0.5 + level / 2
        vinn[track] = 0.5 - level / 2
        loaded = cycle >= start + 11
        done[(cycle >= start + 11) & (cycle < start + 12)] = VDD
        for bit in range(10):
            bits[bit, loaded] = VDD * ((code >> bit) & 1)
    columns = {"time": time, done_name: done, "v(xadc.smpt)": smpt,
               "v(vinp_src)": vinp, "v(vinn_src)": vinn}
    for bit in range(10):
        columns[f"v(dout{bit})"] = bits[bit]
    return columns


@pytest.fixture
def record(tmp_path):
    def make(levels, codes, **keywords):
        path = tmp_path / "record.dat"
        write_wrdata(path, conversion_record(levels, codes, **keywords))
        return str(path)
    return make
