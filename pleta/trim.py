"""The trim bench: the comparator's trip point against its trim code.

benches/comparator_trim.sp bisects the trip point at the end codes, across the
carry into every bit and with the half step; with --pairs 2 it takes only the
carries into bits 7 and 6, a short run of the same searches. It runs a transient a trial, and a
trial that stops with a timestep too small runs once more with a finer step,
which signoff would not allow in a deck of its own: it voids a deck run on any
stop. bench.run_deck checks that every stop has its rerun.
"""

import argparse
import os

from . import bench, model_params, testmode

DECK = "comparator_trim.sp"
FIGURES = ("trip_mid_mv", "trim_low_mv", "trim_high_mv", "trim_range_mv", "step_mean_mv",
           "step_max_mv", "half_step_mv", "backward_steps")
# the deck takes about 17 minutes at ff_hot with every core busy
TIMEOUT = 2400


PAIRS = 11
PAIRS_LINE = f"let npairs = {PAIRS}\n"


def with_pairs(text, pairs):
    """The deck's text with its number of carry pairs set."""
    if not 1 <= pairs <= PAIRS:
        raise bench.MeasurementError(f"carry pairs must lie from 1 to {PAIRS}, not {pairs}")
    if text.count(PAIRS_LINE) != 1:
        raise bench.MeasurementError(f"the trim deck has no single line '{PAIRS_LINE.strip()}'")
    return text.replace(PAIRS_LINE, f"let npairs = {pairs}\n")


def measure(pairs=PAIRS):
    root = os.getcwd()
    rundir, header, cells, _ = bench.command_netlist()
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(testmode.spiceinit(bench.environment("PDK_ROOT")))
    deck = os.path.join(rundir, DECK)
    text = model_params.block_deck(os.path.join(root, "benches", DECK), header, cells)
    with open(deck, "w") as handle:
        handle.write(with_pairs(text, pairs))
    text = bench.run_deck(rundir, deck, timeout=TIMEOUT, retries=True)
    figures = {name: bench.figure(text, name, deck) for name in FIGURES}
    figures["retried_trials"] = bench.retried_trials(text)
    return figures


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="trip point of the comparator against its trim code")
    parser.add_argument("--pairs", type=int, default=PAIRS,
                        help="carry pairs searched, in the deck's order (default: all eleven)")
    return parser.parse_args(argv)


if __name__ == "__main__":
    options = arguments()
    bench.main(lambda: measure(options.pairs))
