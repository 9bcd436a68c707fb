"""The trim bench: the comparator's trip point against its trim code.

benches/comparator_trim.sp bisects the trip point at the end codes, across the
carry into every bit and with the half step. It runs a transient a trial, and a
trial that stops with a timestep too small runs once more with a finer step,
which signoff would not allow in a deck of its own: it voids a deck run on any
stop. bench.run_deck checks that every stop has its rerun.
"""

import os

from . import bench, model_params, testmode

DECK = "comparator_trim.sp"
FIGURES = ("trip_mid_mv", "trim_low_mv", "trim_high_mv", "trim_range_mv", "step_mean_mv",
           "step_max_mv", "half_step_mv", "backward_steps")
# the deck takes about 17 minutes at ff_hot with every core busy
TIMEOUT = 2400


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
    figures["retried_trials"] = bench.retried_trials(text)
    return figures


if __name__ == "__main__":
    bench.main(measure)
