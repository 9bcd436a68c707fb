"""Comparator offset sigma split by device group, from each device's sensitivities and the kit's mismatch terms."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from pleta import bench, netlist  # noqa: E402
from pleta.testmode import spiceinit  # noqa: E402
from pleta.waveform import MeasurementError  # noqa: E402

CELL = "pleta_comparator"
TIMEOUT = 7200
STEPS = {"delvto": 0.01, "factuo": 0.05, "w": 20e-9, "l": 10e-9}
# Width and length moves stall ngspice now and then in a long deck, so only
# threshold and current factor are moved (doc/comparator_records.rst).
MOVES = ("delvto", "factuo")
GROUPS = ("pair", "loads", "latch_nmos", "latch_pmos", "rest")
DECISION_NETS = {"inp", "inn", "tail", "fn", "fp", "ln", "lp"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.lower())
    if not match:
        raise MeasurementError(f"cannot read the number {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def devices(text):
    """Each kit MOS of the comparator with its size and group, in netlist order.

    Only devices with a terminal on the preamp or latch nets are perturbed. The
    clock buffers and the SR latch act after LN and LP have split, so they cannot
    move the trip point.
    """
    found, inside = [], False
    for line in netlist.join_continuations(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = words[1].lower() == CELL
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if model not in netlist.MOS_MODELS:
            continue
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        found.append({
            "name": words[0].lower(),
            "model": model,
            "w": number(params["w"]),
            "l": number(params["l"]),
            "m": number(params.get("m", "1")),
            "group": group(model, drain, gate, source),
            "perturbed": bool({drain, gate, source} & DECISION_NETS),
        })
    if not found:
        raise MeasurementError(f"no kit MOS found in {CELL}")
    return found


def group(model, drain, gate, source):
    channel = {drain, source}
    if model == "sg13_lv_nmos" and gate in {"inp", "inn"}:
        return "pair"
    if model == "sg13_lv_pmos" and channel & {"fn", "fp"} and gate in {"fn", "fp"}:
        return "loads"
    if model == "sg13_lv_nmos" and channel & {"ln", "lp"} and channel & {"fn", "fp"}:
        return "latch_nmos"
    if model == "sg13_lv_pmos" and channel & {"ln", "lp"} and gate in {"ln", "lp"} and not channel & {"dec"}:
        return "latch_pmos"
    return "rest"


def kit_mismatch(pdk_root):
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for kind in ("nmos", "pmos"):
        for term in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{term}_mm\s*=\s*(\S+)", text, re.MULTILINE)
            if not match:
                raise MeasurementError(f"sg13g2_lv_{kind}_{term}_mm not found in {path}")
            values[(f"sg13_lv_{kind}", term)] = float(match.group(1))
    return values


def nominal(device, term):
    return {"delvto": 0.0, "factuo": 1.0, "w": device["w"], "l": device["l"]}[term]


def moved(device, term):
    return nominal(device, term) + STEPS[term]


def kit_sigma(device, term, pelgrom):
    """One sigma of a mismatch term, in the unit of its step: threshold and current factor scale with area."""
    area = device["m"] * device["w"] * device["l"] * 1e12
    scale = {"delvto": 1 / math.sqrt(area), "factuo": 1 / math.sqrt(area), "w": 1.0, "l": 1.0}[term]
    return pelgrom[(device["model"], {"w": "dw", "l": "dl"}.get(term, term))] * scale


def alter_lines(found, first, last):
    """One block a run: put back what the run before moved, then move one term of one device."""
    lines = []
    previous = None
    for index in range(first, last):
        name = "@" + netlist.device_name("xdut." + found[index]["name"], found[index]["model"])
        for position, term in enumerate(MOVES):
            run = len(MOVES) * index + position + 1
            lines.append(f"  if run = {run}")
            if previous:
                lines.append(f"    alter {previous[0]}[{previous[1]}] = {previous[2]:.6g}")
            lines.append(f"    alter {name}[{term}] = {moved(found[index], term):.6g}")
            lines.append("  end")
            previous = (name, term, nominal(found[index], term))
    return "\n".join(lines)


def offsets_from(log, first, last):
    with open(log) as handle:
        output = handle.read()
    offsets = {}
    for run, value in re.findall(r"^run (\d+) offset (\S+)$", output, re.MULTILINE):
        try:
            offsets[int(run)] = float(value)
        except ValueError as error:
            raise MeasurementError(f"offset of run {run} is not a number ({value}), see {log}") from error
        if not math.isfinite(offsets[int(run)]):
            raise MeasurementError(f"offset of run {run} is {value}, see {log}")
    expected = [0] + list(range(first, last + 1))
    if sorted(offsets) != expected:
        raise MeasurementError(f"{len(offsets)} of {len(expected)} offsets found, see {log}")
    return offsets


def split(found, sensitivity, pelgrom):
    """Offset sigma of each group from each perturbed device's sensitivities, and the table rows.

    sensitivity maps a device's index to its offset shifts (mV), one for each of MOVES.
    """
    squares = {name: dict.fromkeys(MOVES, 0.0) for name in GROUPS}
    rows = ["device,group,w_um,l_um," + ",".join(f"mv_per_sigma_{term}" for term in MOVES) + ",sigma_mv"]
    for index, device in enumerate(found):
        size = f"{device['name']},{device['group']},{device['w'] * 1e6:.3g},{device['l'] * 1e6:.3g}"
        if index not in sensitivity:
            rows.append(size + "," * len(MOVES) + "not perturbed")
            continue
        parts = [shift / STEPS[term] * kit_sigma(device, term, pelgrom)
                 for term, shift in zip(MOVES, sensitivity[index])]
        for term, part in zip(MOVES, parts):
            squares[device["group"]][term] += part ** 2
        rows.append(size + "".join(f",{part:.4f}" for part in parts) + f",{math.hypot(*parts):.4f}")

    figures = {}
    for name in GROUPS:
        for term in MOVES:
            figures[f"sigma_{name}_{term}_mv"] = math.sqrt(squares[name][term])
        figures[f"sigma_{name}_mv"] = math.sqrt(sum(squares[name].values()))
    figures["sigma_total_mv"] = math.sqrt(sum(sum(group.values()) for group in squares.values()))
    return figures, rows


def measure():
    root = os.getcwd()
    rundir = bench.environment("SIGNOFF_DIR")
    pdk_root = bench.environment("PDK_ROOT")
    cells = bench.environment("SIGNOFF_NETLIST")
    with open(cells) as handle:
        found = devices(handle.read())
    perturbed = [index for index, device in enumerate(found) if device["perturbed"]]
    if not perturbed:
        raise MeasurementError(f"no device of {CELL} is on the preamp or latch nets")
    pelgrom = kit_mismatch(pdk_root)

    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(pdk_root))
    with open(os.path.join(root, "benches", "comparator_offset_split.sp")) as handle:
        template = handle.read()
    common = {
        "HEADER": bench.environment("SIGNOFF_HEADER"),
        "NETLIST": cells,
        "STDCELL": os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                                "sg13g2_stdcell.spice"),
    }

    # Two decks in parallel, each with its own nominal run
    chosen = [found[index] for index in perturbed]
    half = (len(chosen) + 1) // 2
    ranges = ((0, half), (half, len(chosen)))
    jobs = []
    for part, (first, last) in enumerate(ranges):
        values = dict(common, FIRST_RUN=len(MOVES) * first + 1, LAST_RUN=len(MOVES) * last,
                      ALTER=alter_lines(chosen, first, last))
        deck = os.path.join(rundir, f"comparator_offset_split_{part}.sp")
        with open(deck, "w") as handle:
            handle.write(netlist.substitute(template, values))
        log = deck.replace(".sp", ".log")
        handle = open(log, "w")
        jobs.append((subprocess.Popen(["ngspice", "-b", deck], cwd=rundir, stdout=handle,
                                      stderr=subprocess.STDOUT), handle, log))
    failed = []
    for process, handle, log in jobs:
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            code = "a time-out"
        handle.close()
        if code != 0:
            failed.append(f"ngspice ended with {code}, see {log}")
    if failed:
        raise MeasurementError("; ".join(failed))

    nominals, sensitivity = [], {}
    for (first, last), (_, _, log) in zip(ranges, jobs):
        offsets = offsets_from(log, len(MOVES) * first + 1, len(MOVES) * last)
        nominals.append(offsets[0])
        for index in range(first, last):
            runs = range(len(MOVES) * index + 1, len(MOVES) * (index + 1) + 1)
            sensitivity[perturbed[index]] = tuple(offsets[run] - offsets[0] for run in runs)
    if abs(nominals[0] - nominals[1]) > 0.05:
        raise MeasurementError(f"the two decks find nominal offsets of {nominals[0]} and {nominals[1]} mV")

    figures, rows = split(found, sensitivity, pelgrom)
    with open(os.path.join(rundir, "offset_split.csv"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    figures["nominal_offset_mv"] = nominals[0]
    figures["devices_perturbed"] = len(chosen)
    return figures


if __name__ == "__main__":
    bench.main(measure)
