"""Comparator supply charge per device group, from the configured comparator netlist."""

import math
import os
import re
import sys

sys.path.insert(0, os.getcwd())

from pleta import bench, netlist  # noqa: E402
from pleta.testmode import run_deck, spiceinit  # noqa: E402
from pleta.waveform import MeasurementError  # noqa: E402

CELL = "pleta_comparator"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# A device joins the first group that names one of its drain or source nets.
GROUPS = (
    ("decided", {"dec", "decb"}),
    ("clock", {"clkcb", "clkib", "cks", "clki"}),
    ("sr", {"lnb", "lpb", "qps", "qbps", "q", "qb"}),
    ("preamp", {"fn", "fp", "tail"}),
    ("latch", {"ln", "lp"}),
    ("trim", {f"t{bit}{kind}" for bit in "76543210h" for kind in "bc"}),
)
LATCH_NETS = {"ln", "lp"}


def classify(nets):
    for group, members in GROUPS:
        if members & nets:
            return group
    return "rest"


def split_supply(text):
    """The netlist with every comparator terminal on VDDA moved onto its group's own 0 V branch.

    Detectors that take their current from LN or LP get a 0 V branch there too, so that
    the charge they pass from the latch to DEC can be moved from one group to the other.
    """
    lines = netlist.join_continuations(text)
    out, inside, supply = [], False, None
    groups, transfers = set(), []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == CELL:
            inside = True
            supply = words[2:][-2]
            out.append(line)
            continue
        if inside and keyword == ".ends":
            for group in sorted(groups):
                out.append(f"Vsupply_{group} {supply} supply_{group} 0")
            inside = False
            out.append(line)
            continue
        if not inside or not words or keyword.startswith("*") or keyword.startswith("."):
            out.append(line)
            continue

        nodes = [word for word in words[1:] if "=" not in word]
        channel = set()
        if keyword.startswith("x") and nodes[-1].lower() in MOS_MODELS:
            terminals = nodes[:4]
            channel = {terminals[0].lower(), terminals[2].lower()}
            group = classify(channel - {supply.lower()})
        else:
            terminals = nodes[:-1] if keyword.startswith("x") else nodes[:2]
            group = "wiring"
        if group == "decided" and channel & LATCH_NETS:
            name = words[0]
            index = 3 if terminals[2].lower() in LATCH_NETS else 1
            net = words[index]
            words[index] = f"{net}_{name}"
            transfers.append(name.lower())
            out.append(f"Vtransfer_{name} {net} {net}_{name} 0")
        if any(node.lower() == supply.lower() for node in terminals):
            count = len(terminals)
            words[1:1 + count] = [f"supply_{group}" if node.lower() == supply.lower() else node
                                  for node in words[1:1 + count]]
            groups.add(group)
        out.append(" ".join(words))
    if supply is None:
        raise MeasurementError(f"subcircuit {CELL} not found")
    return "\n".join(out) + "\n", sorted(groups), transfers


def measure_lines(groups, transfers):
    lines = ["* Charge of each group and of the detector branches"]
    for name in [f"supply_{group}" for group in groups] + [f"transfer_{device}" for device in transfers]:
        lines += [
            f"let q_{name} = 1",
            f"meas tran q_{name} integ i(v.xdut.v{name}) from=$&tfrom to=$&tto > /dev/null",
            f"if q_{name} = 1",
            f'  echo "error: no charge measured on {name}"',
            "  quit 1",
            "end",
        ]
    moved = " + ".join(f"q_transfer_{device}" for device in transfers) or "0"
    lines.append(f"let q_moved = {moved}")
    lines.append("let sum_fj = 0")
    for group in groups:
        charge = f"q_supply_{group}"
        if group == "decided":
            charge += " + q_moved"
        elif group == "latch":
            charge += " - q_moved"
        lines.append(f"let energy_{group}_fj = 1e15 * ({charge}) * vddc / 4")
        lines.append(f"let sum_fj = sum_fj + energy_{group}_fj")
        lines.append(f'echo "energy_{group}_fj = $&energy_{group}_fj"')
    lines += [
        "let moved_fj = 1e15 * q_moved * vddc / 4",
        'echo "detector_fj = $&moved_fj"',
        'echo "sum_fj = $&sum_fj"',
        "let split_error_pct = 100 * (sum_fj - total_fj) / total_fj",
        'echo "split_error_pct = $&split_error_pct"',
    ]
    return "\n".join(lines)


def read_figures(output, groups, log):
    figures = {}
    for name, value in re.findall(r"^(\w+_fj|split_error_pct) = (\S+)$", output, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise MeasurementError(f"{name} is not a number ({value}), see {log}") from error
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{name} is {value}, see {log}")
    expected = {"total_fj", "sum_fj", "detector_fj", "split_error_pct"} | {f"energy_{group}_fj" for group in groups}
    missing = expected - figures.keys()
    if missing:
        raise MeasurementError(f"not printed: {', '.join(sorted(missing))}, see {log}")
    return figures


def measure():
    root = os.getcwd()
    rundir = bench.environment("SIGNOFF_DIR")
    with open(bench.environment("SIGNOFF_NETLIST")) as handle:
        text, groups, transfers = split_supply(handle.read())
    if "rest" in groups:
        raise MeasurementError("a device on VDDA fits no group")
    if not transfers:
        raise MeasurementError("no decided detector found on LN or LP")
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(bench.environment("PDK_ROOT")))
    split = os.path.join(rundir, "comparator_split.spice")
    with open(split, "w") as handle:
        handle.write(text)

    with open(os.path.join(root, "benches", "comparator_energy_split.sp")) as handle:
        template = handle.read()
    names = [f"supply_{group}" for group in groups] + [f"transfer_{device}" for device in transfers]
    values = {
        "HEADER": bench.environment("SIGNOFF_HEADER"),
        "NETLIST": split,
        "STDCELL": os.path.join(bench.environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref",
                                "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"),
        "SAVE": " ".join(f"i(v.xdut.v{name})" for name in names),
        "MEASURE": measure_lines(groups, transfers),
    }
    deck = os.path.join(rundir, "comparator_energy_split.sp")
    with open(deck, "w") as handle:
        handle.write(netlist.substitute(template, values))

    output = run_deck(rundir, deck)
    log = deck.replace(".sp", ".log")

    return read_figures(output, groups, log)


if __name__ == "__main__":
    bench.main(measure)
