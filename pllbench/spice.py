# ------------------------------------------------------------------------------
# spice.py    ngspice runs, printed figures and wrdata tables
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .waveform import MeasurementError


class SimulationError(RuntimeError):
    pass


FAILURE = re.compile(r"(?im)^.*\b(error|timestep too small|aborted|simulation interrupted)\b.*$")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$")


def header_and_netlist():
    """The corner header and the cells netlist that signoff hands to a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def run(deck, folder, name):
    """Write deck as NAME.sp in folder, run ngspice in batch mode, and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    bad = [line.group(0).strip() for line in FAILURE.finditer(text)]
    if bad:
        raise SimulationError(f"ngspice reported a failure in {path}: {bad[0]}")
    return text


def figures(text):
    """Every 'name = value' line of a log, in order, as (name, float) pairs."""
    return [(name.lower(), float(value)) for name, value in FIGURE.findall(text)]


def bits(value, width):
    """Binary digits of a control code, least significant first."""
    return [(value >> bit) & 1 for bit in range(width)]


def driven(name, value):
    """A control input held at value behind a 1 kohm source resistance."""
    return f"v{name} {name}_src 0 {value}\nr{name} {name}_src {name} 1k"


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no table at {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise MeasurementError(f"{path} has no header line")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as garbled:
        raise MeasurementError(f"{path} holds a line that is not numbers: {garbled}") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{path} has no rows, or rows that do not match its {len(names)} names")
    data = np.array(rows)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}
