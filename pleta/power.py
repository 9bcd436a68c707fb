"""Average supply and reference power over whole conversions."""

# The deck integrates each source current itself (ngspice integ), so that the
# linearised record keeps every charge spike that a coarse grid would lose.

import numpy as np

from . import bench
from .waveform import MeasurementError, load_wrdata, rising_edges, sample

SUPPLIES = {"vdda": "charge_vdda", "vref": "charge_vref"}


def average_power(time, charge, volts, start, stop):
    """Mean power from a source whose ngspice current, and so its charge, is negative when it delivers."""
    if stop <= start:
        raise MeasurementError("empty averaging window")
    delivered = -np.diff(sample(time, charge, [start, stop]))[0]
    return volts * delivered / (stop - start)


def conversion_window(time, done, vdd, skip=1):
    """From the DONE after the first skip conversions to the last DONE: whole conversions only."""
    edges = rising_edges(time, done, vdd / 2)
    if edges.size < skip + 2:
        raise MeasurementError(f"{edges.size} DONE pulses, at least {skip + 2} needed")
    return edges[skip], edges[-1], edges.size - 1 - skip


def measure_file(path, vdd, vref):
    wave = load_wrdata(path, required=["v(done)", *SUPPLIES.values()])
    time = wave["time"]
    start, stop, conversions = conversion_window(time, wave["v(done)"], vdd)
    vdda_w = average_power(time, wave[SUPPLIES["vdda"]], vdd, start, stop)
    vref_w = average_power(time, wave[SUPPLIES["vref"]], vref, start, stop)
    return {
        "conversions": conversions,
        "vdda_uw": vdda_w * 1e6,
        "vref_uw": vref_w * 1e6,
        "analog_uw": (vdda_w + vref_w) * 1e6,
    }


def measure():
    return measure_file(bench.run_file("power.dat"), bench.corner_value("vdd"), bench.corner_value("vref"))


if __name__ == "__main__":
    bench.main(measure)
