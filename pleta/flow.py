"""pleta_sar_logic through the stock ORFS flow, with its routing and slack figures."""

import json
import math
import os
import re

from . import bench
from .waveform import MeasurementError

PLATFORM = "ihp-sg13g2"
DESIGN = "pleta_sar_logic"
THREADS = 2
FLOW_TIMEOUT = 1800
STA_TIMEOUT = 300
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


def folders(work):
    tail = os.path.join(PLATFORM, DESIGN, "base")
    return {name: os.path.join(work, name, tail) for name in ("logs", "reports", "results")}


def run(command, log, cwd, environment, timeout):
    return bench.run_logged(command, log, cwd, timeout, environment)


def make(root, rundir, targets, log):
    """The stock flow on pleta_sar_logic, every output under the run folder's orfs/."""
    flow_home = bench.environment("FLOW_HOME")
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(THREADS))
    run(["make", "-f", os.path.join(flow_home, "Makefile"),
         f"DESIGN_CONFIG={os.path.join(root, 'flow', 'config.mk')}", f"WORK_HOME={os.path.join(rundir, 'orfs')}",
         f"NUM_CORES={THREADS}", *targets],
        os.path.join(rundir, log), rundir, environment, FLOW_TIMEOUT)
    return environment


def synthesise(root, rundir):
    """The flow's synthesis step alone, and the path of its gate netlist."""
    make(root, rundir, ["synth"], "synth.log")
    netlist = os.path.join(folders(os.path.join(rundir, "orfs"))["results"], "1_2_yosys.v")
    if not os.path.isfile(netlist):
        raise MeasurementError(f"synthesis wrote no gate netlist {netlist}")
    return netlist


def route_violations(path):
    """Routing DRC errors and antenna-violating nets from the detailed router's metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read routing metrics {path}: {error}") from error
    counts = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasurementError(f"{path}: {key} is missing or not a count")
        counts[name] = value
    return counts


def corner_slack(text, source):
    """Worst setup and hold slack, and the CLKC gating slack, from one corner's timing log.

    The gating setup must be checked at the falling CLK edge (v), when CLKC can
    rise, and its hold at the rising edge (^), when CLKC is forced low.
    """
    found = {}
    for kind, name, edge in (("max", "setup", "v"), ("min", "hold", "^")):
        worst = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        gating = re.findall(rf"^gating slack {kind} (\S+) at CLK (\S+)\s*$", text, re.MULTILINE)
        if len(worst) != 1:
            raise MeasurementError(f"{source}: {len(worst)} worst {name} slacks printed, one expected")
        if not gating:
            raise MeasurementError(f"{source}: no {name} check on the CLKC gate")
        wrong = [line for line in gating if line[1] != edge]
        if wrong:
            raise MeasurementError(f"{source}: the gating {name} check is taken at CLK {wrong[0][1]}, not {edge}")
        try:
            found[name] = float(worst[0])
            found[f"gating_{name}"] = min(float(value) for value, _ in gating)
        except ValueError as error:
            raise MeasurementError(f"{source}: a {name} slack is not a number ({error})") from error
        # OpenSTA prints INF where no path was timed.
        if not all(math.isfinite(found[key]) for key in (name, f"gating_{name}")):
            raise MeasurementError(f"{source}: a {name} slack is not finite, so no path was timed")
    return found


def check_derate(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    missing = [line for line in DERATE if line not in text]
    if missing:
        raise MeasurementError(f"{path} lacks the 5 % derate ({'; '.join(missing)})")


def figures(counts, slack):
    result = {"route_violations": counts["drc"] + counts["antenna"],
              "route_drc_errors": counts["drc"],
              "route_antenna_nets": counts["antenna"]}
    for corner in CORNERS:
        for name in ("setup", "hold", "gating_setup", "gating_hold"):
            result[f"{name}_slack_{corner}_ns"] = slack[corner][name]
    return result


def measure():
    root = os.getcwd()
    rundir = bench.environment("SIGNOFF_DIR")
    flow_home = bench.environment("FLOW_HOME")

    # The flow's LVS step fails as installed, so the run stops at the final
    # reports of the routed design.
    paths = folders(os.path.join(rundir, "orfs"))
    environment = make(root, rundir, [os.path.join(paths["logs"], "6_report.log"),
                                      os.path.join(paths["results"], "6_final.sdc")], "flow.log")

    counts = route_violations(os.path.join(paths["logs"], "5_2_route.json"))
    sdc = os.path.join(paths["results"], "6_final.sdc")
    check_derate(sdc)

    slack = {}
    for corner, library in CORNERS.items():
        log = os.path.join(rundir, f"timing_{corner}.log")
        corner_environment = dict(environment,
                                  FLOW_ODB=os.path.join(paths["results"], "6_final.odb"),
                                  FLOW_SPEF=os.path.join(paths["results"], "6_final.spef"),
                                  FLOW_SDC=sdc,
                                  FLOW_LIB=os.path.join(flow_home, "platforms", PLATFORM, "lib", library))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
             os.path.join(root, "flow", "corner_slack.tcl")], log, rundir, corner_environment, STA_TIMEOUT)
        with open(log) as handle:
            slack[corner] = corner_slack(handle.read(), log)
    return figures(counts, slack)


if __name__ == "__main__":
    bench.main(measure)
