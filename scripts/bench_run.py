"""What the command benches share: signoff's environment, and one batch ngspice run of a
written deck with its log checked and its figures read."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import measure

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)")

# an operating point that moves on from one stepping method to the next is not a failure;
# its last one fails with an Error line or an aborted run
STEP_NOTE = re.compile(r"^\s*(warning:\s*)?(spice3 gmin|true gmin|dynamic gmin|source) stepping failed\s*$",
                       re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    """The run folder, the corner's header, the cells' netlist and the supply."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; the bench runs under signoff")
    return folder, header, netlist, vdd


def run_deck(deck):
    """Runs ngspice on deck in its folder; returns the printed 'name = number' figures and
    the seconds taken. A non-zero exit or an error line in the log is a BenchError."""
    log = deck.with_suffix(".log")
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started

    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in text.splitlines()
              if line.startswith("Error") or ("failed" in line and not STEP_NOTE.search(line))
              or "aborted" in line or "Timestep too small" in line]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, seconds


def main(script, run, environment):
    """Runs a bench and prints its figures, or its error on stderr with exit status 1."""
    try:
        figures = run(*environment())
    except (BenchError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {measure.plain(number)}")
    return 0
