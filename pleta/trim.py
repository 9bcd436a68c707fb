"""The trim bench: the comparator's trip point against its trim code.

benches/comparator_trim.sp bisects the trip point at the end codes, across the
carry into every bit and with the half step. It runs a transient a trial, and a
trial that stops with a timestep too small runs once more with a finer step,
which signoff would not allow in a deck of its own: it voids a deck run on any
stop. Every stop must therefore be followed by its retry, and a retry that
stops too fails the deck.
"""

import os

from . import bench, model_params, testmode
from .waveform import MeasurementError

DECK = "comparator_trim.sp"
FIGURES = ("trip_mid_mv", "trim_low_mv", "trim_high_mv", "trim_range_mv", "step_mean_mv",
           "step_max_mv", "half_step_mv", "backward_steps")
# the deck takes about 16 minutes at ff_hot with every core busy
TIMEOUT = 2400
# what ngspice prints when an analysis stops, and what the script prints for a rerun
STOPPED = "Timestep too small"
RETRY = "retry:"
LOST = ("no such vector", "is not available", "error:")


def check_retries(text, deck):
    """The number of stopped trials, each of which must have run again."""
    lines = text.splitlines()
    stops = sum(STOPPED in line for line in lines)
    retries = sum(line.startswith(RETRY) for line in lines)
    for line in lines:
        if any(mark in line for mark in LOST):
            raise MeasurementError(f"{deck}: {line.strip()[-160:]}")
    if stops != retries:
        raise MeasurementError(f"{deck}: {stops} stopped transients and {retries} retries")
    return retries


def measure():
    root = os.getcwd()
    rundir, header, cells, _ = bench.command_netlist()
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(testmode.spiceinit(bench.environment("PDK_ROOT")))
    deck = os.path.join(rundir, DECK)
    with open(deck, "w") as handle:
        handle.write(model_params.block_deck(os.path.join(root, "benches", DECK), header, cells))
    text = bench.run_deck(rundir, deck, timeout=TIMEOUT, retries=True)
    figures = {name: bench.figure(text, name, deck) for name in FIGURES}
    figures["retried_trials"] = check_retries(text, deck)
    return figures


if __name__ == "__main__":
    bench.main(measure)
