"""Histogram of the offset left after calibration on the model (make record-model-residual)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plots import PlotError, read_columns, save  # noqa: E402

SIZE = (5.0, 3.2)
LIMIT_MV = 0.5
BIN_MV = 0.025


def residual_plot(sources, path):
    runs = {}
    for source in sources:
        label = os.path.basename(os.path.dirname(os.path.abspath(source)))
        runs[label] = [abs(value) for value in read_columns(source, ["residual_mv"])["residual_mv"]]
    largest = max([LIMIT_MV] + [max(residuals) for residuals in runs.values()])
    bins = [BIN_MV * index for index in range(int(largest / BIN_MV) + 2)]

    figure, axes = plt.subplots(figsize=SIZE)
    for label, residuals in runs.items():
        axes.hist(residuals, bins=bins, histtype="step", label=f"{label}, {len(residuals)} offsets")
    axes.axvline(LIMIT_MV, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("|trip point| after calibration (mV)")
    axes.set_ylabel("offsets")
    axes.set_title("Offset left by calibration, model, noise on")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("residuals", nargs="+", help="residual.csv of each run")
    parser.add_argument("--out", default="doc/model_residual.png")
    args = parser.parse_args()
    try:
        residual_plot(args.residuals, args.out)
    except PlotError as error:
        print(f"residual plot: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
