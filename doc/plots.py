"""Datasheet plots from the recorded runs (make plots)."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


class PlotError(Exception):
    pass


def read_columns(path, names):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    if not rows:
        raise PlotError(f"{path}: no rows")
    missing = [name for name in names if name not in rows[0]]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    try:
        return {name: [float(row[name]) for row in rows] for name in names}
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from error


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def delay_plot(source, path):
    data = read_columns(source, ["input_mv", "delay_ns", "temp_c"])
    figure, axes = plt.subplots(figsize=SIZE)
    for temp in sorted(set(data["temp_c"])):
        slowest = {}
        for value, delay, point_temp in zip(data["input_mv"], data["delay_ns"], data["temp_c"]):
            if point_temp == temp:
                slowest[abs(value)] = max(delay, slowest.get(abs(value), 0.0))
        points = sorted(slowest.items())
        axes.semilogx([x for x, _ in points], [y for _, y in points], marker="o", markersize=3,
                      label=f"{temp:g} C")
    axes.set_xlabel("differential input magnitude (mV), slower sign")
    axes.set_ylabel("CLKC to Q (ns)")
    axes.set_title("Comparator delay, ss 1.08 V, extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, path)


def spectrum_plot(source, path):
    data = read_columns(source, ["frequency_hz", "dbfs"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([f / 1e3 for f in data["frequency_hz"]], data["dbfs"], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title("Model spectrum, 4096 points, tt, no mismatch")
    axes.set_ylim(-140, 5)
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def linearity_plot(source, path):
    data = read_columns(source, ["code", "dnl_lsb", "inl_lsb"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    upper.plot(data["code"], data["dnl_lsb"], linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title("Model linearity by code density, tt, no mismatch")
    lower.plot(data["code"], data["inl_lsb"], linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--delay", required=True)
    parser.add_argument("--spectrum", required=True)
    parser.add_argument("--linearity", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    try:
        delay_plot(args.delay, f"{args.out}/comparator_delay.png")
        spectrum_plot(args.spectrum, f"{args.out}/model_spectrum.png")
        linearity_plot(args.linearity, f"{args.out}/model_linearity.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
