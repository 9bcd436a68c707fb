"""Icarus benches of the conversion control around the model, compiled from source."""

import os
import re
import sys

from . import bench
from .waveform import MeasurementError

SOURCES = ("model/pleta_model.sv", "rtl/pleta_sar_logic.sv")
PARAMETERS = "tests/cases/model_ideal.params"
SEED = 1
TIMEOUT = 600

# figures each bench prints, and the one that counts what it checked
BENCHES = {
    "logic_bench": (("checks", "failures"), "checks"),
    "logic_reset": (("reset_checks", "unknown_outputs"), "reset_checks"),
}


def parse_summary(text, names, counted):
    """The figures of a bench's log: each printed exactly once as 'name = integer'."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"'{name} = N' printed {len(values)} times, once expected")
        figures[name] = int(values[0])
    if figures[counted] == 0:
        raise MeasurementError(f"{counted} is 0, so the bench checked nothing")
    return figures


def run(command, log, cwd):
    return bench.run_logged(command, log, cwd, TIMEOUT)


def measure(name):
    names, counted = BENCHES[name]
    root = os.getcwd()
    rundir = bench.environment("SIGNOFF_DIR")
    executable = os.path.join(rundir, f"{name}.vvp")
    sources = [os.path.join(root, "benches", f"{name}.sv")] + [os.path.join(root, path) for path in SOURCES]

    run(["iverilog", "-g2012", "-I", os.path.join(root, "benches"), "-s", name, "-o", executable] + sources,
        os.path.join(rundir, f"{name}.compile.log"), rundir)
    text = run(["vvp", "-n", executable, f"+params={os.path.join(root, PARAMETERS)}", f"+seed={SEED}"],
               os.path.join(rundir, f"{name}.log"), rundir)

    # failed checks go to stderr, so that only figures reach the report
    for line in re.findall(r"^(?:FAIL|UNKNOWN) .*$", text, re.MULTILINE)[:20]:
        print(line, file=sys.stderr)
    return parse_summary(text, names, counted)


def main(arguments=None):
    bench.main_choice({name: (lambda name=name: measure(name)) for name in BENCHES}, __doc__, arguments)


if __name__ == "__main__":
    main()
