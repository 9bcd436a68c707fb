"""What every post script shares: the run folder, the corner and the printout."""

import argparse
import os
import re
import subprocess
import sys

from .waveform import MeasurementError

CLOCK_PERIOD = 1 / 1.2e6
DECK_TIMEOUT = 1500


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise MeasurementError(f"{name} is not set")
    return value


def run_file(name):
    return os.path.join(environment("SIGNOFF_DIR"), name)


def corner_value(name):
    try:
        return float(environment(f"SIGNOFF_{name.upper()}"))
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not a number") from error


def command_netlist():
    """The run folder, header and cell netlist of a command bench, with the cells' text."""
    rundir = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    with open(cells) as handle:
        return rundir, header, cells, handle.read()


class ExitStatus(MeasurementError):
    """A tool that finished with a non-zero exit code."""


def run_logged(command, log, cwd, timeout, environment=None):
    """Run a tool with its output in a log; any failure to finish or a non-zero exit is an error."""
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasurementError(f"{command[0]} did not finish: {error}, see {log}") from error
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ExitStatus(f"{command[0]} exited {result.returncode}, see {log}")
    return text


# ngspice leaves the control script running after an analysis stops: a later
# resume starts a new run from time zero and the script's vectors are gone.
# Its exit code stays 0, so the log is the only witness.
STOPPED = "Timestep too small"
LOST = ("no such vector", "is not available")
ABORTED = (STOPPED, "simulation(s) aborted", *LOST)
# what a deck that reruns a stopped trial prints at the start of the rerun
RETRY = "retry:"


class AnalysisStopped(MeasurementError):
    """An analysis of the deck stopped, which the deck itself did not handle."""


def check_log(text, log):
    """An analysis that stopped, or a script that lost its vectors, fails the deck."""
    for line in text.splitlines():
        if any(mark in line for mark in ABORTED):
            raise AnalysisStopped(f"ngspice stopped: {line.strip()[-160:]}, see {log}")
    return text


def retried_trials(text):
    return sum(line.startswith(RETRY) for line in text.splitlines())


def check_retried(text, log):
    """A deck that reruns each stopped trial: every stop has its rerun, and no vector was lost."""
    lines = text.splitlines()
    for line in lines:
        if any(mark in line for mark in LOST):
            raise MeasurementError(f"{log}: {line.strip()[-160:]}")
    stops = sum(STOPPED in line for line in lines)
    retries = retried_trials(text)
    if stops != retries:
        raise MeasurementError(f"{log}: {stops} stopped transients and {retries} retries")
    return text


def run_deck(rundir, deck, timeout=DECK_TIMEOUT, retries=False):
    """ngspice in batch mode on a deck, from the run folder, with its log beside the deck.

    retries is for a deck that runs each trial as a transient of its own, runs
    a stopped one again after a line that starts with RETRY, and quits non-zero
    when that fails too.
    """
    log = os.path.splitext(deck)[0] + ".log"
    try:
        text = run_logged(["ngspice", "-b", deck], log, rundir, timeout)
    except ExitStatus:
        # After a stop the rest of a script can fail as well, and ngspice then
        # exits non-zero. The stop is still the cause, so it is reported as one.
        if not retries:
            with open(log) as handle:
                check_log(handle.read(), log)
        raise
    return check_retried(text, log) if retries else check_log(text, log)


# Integration settings, as words of a .options line, in the order tried by a
# deck that runs again after a stop: SG13G2's MOS stop some transients with a
# timestep too small at one instant, and another setting steps past it. The
# last puts 0.01 fF from every node to ground (cshunt).
GEAR = "method=gear"
TRAP = "method=trap"
TRAP_CSHUNT = "method=trap cshunt=1e-17"
METHODS = (GEAR, TRAP, TRAP_CSHUNT)


def run_methods(rundir, write_deck, methods=METHODS, timeout=DECK_TIMEOUT):
    """Run a deck with each integration setting in turn until one runs through.

    write_deck(method, attempt) writes the deck for that setting and returns
    its path. Returns the log of the run that went through and the number of
    runs.
    """
    for attempt, method in enumerate(methods):
        deck = write_deck(method, attempt)
        try:
            return run_deck(rundir, deck, timeout=timeout), attempt + 1
        except AnalysisStopped as error:
            if attempt == len(methods) - 1:
                raise
            print(f"{os.path.basename(deck)} stopped, run again with {methods[attempt + 1]}: {error}")


def figure(text, name, deck):
    """The one value that a deck's log prints as 'name = number'."""
    found = re.findall(rf"^{name} = (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{deck}: {len(found)} values of {name} printed, one expected")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasurementError(f"{deck}: {name} is not a number") from error


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(measure):
    """Run a measurement and print its figures; any failure exits non-zero."""
    try:
        report(measure())
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def main_choice(measures, description, arguments=None):
    """Run the measurement that the first argument names."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("name", choices=sorted(measures))
    options = parser.parse_args(arguments)
    main(measures[options.name])
