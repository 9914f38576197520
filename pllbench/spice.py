# ------------------------------------------------------------------------------
# spice.py    ngspice runs, printed figures and wrdata tables
# ------------------------------------------------------------------------------
import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .waveform import MeasurementError


class SimulationError(RuntimeError):
    pass


class Stopped(SimulationError):
    """A run ended because another run of the same bench failed."""


# at most this many ngspice processes in one bench
RUNS = 4

# and at most one a core on the machine, over every bench at once: each run holds one of CORES
# lock files in POOL while it lasts. More runs than cores cost each run about half as much
# CPU time again (16 runs of one deck on 8 cores against 8).
POOL  = Path(tempfile.gettempdir()) / "caylock-ngspice-cores"
CORES = len(os.sched_getaffinity(0))
RETRY = 0.05  # s between looks for a free core

FAILURE = re.compile(r"(?im)^.*\b(error|timestep too small|aborted|simulation interrupted)\b.*$")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$")
WRDATA = re.compile(r"(?im)^\s*wrdata\s+(\S+)")
PRINTED = re.compile(r"(?im)^\s*print\b[^>\n]*>\s*(\S+)\s*$")

_slots = threading.BoundedSemaphore(RUNS)
_guard = threading.Lock()
_claimed = set()
_live = set()
_stopping = threading.Event()
_depth = 0


def header_and_netlist():
    """The corner header and the cells netlist that signoff hands to a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def outputs(deck, name):
    """Every file that a run of deck as NAME writes in its folder: the deck, its log, and each
    wrdata and print target."""
    return [f"{name}.sp", f"{name}.log", *WRDATA.findall(deck), *PRINTED.findall(deck)]


def _claim(folder, files):
    paths = {(folder / file).resolve() for file in files}
    with _guard:
        shared = sorted(str(path) for path in paths & _claimed)
        if shared:
            raise SimulationError(f"two runs at once would write {', '.join(shared)}")
        _claimed.update(paths)
    return paths


@contextmanager
def _core():
    """Hold one of the machine's CORES lock files in POOL, waiting until one is free."""
    POOL.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(CORES):
            handle = open(POOL / f"core{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                handle.close()
            return
        if _stopping.is_set():
            raise Stopped("a run was not started, because another run failed")
        time.sleep(RETRY)


def run(deck, folder, name):
    """Write deck as NAME.sp in folder, run ngspice in batch mode, and return the log text.

    Runs can be made from several threads. At most RUNS ngspice processes of the bench run at
    once, and no more than CORES on the machine, and a run that would write a file that another
    running deck writes fails before it starts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = _claim(folder, outputs(deck, name))
    try:
        with _slots, _core():
            if _stopping.is_set():
                raise Stopped(f"{name} was not started, because another run failed")
            path = folder / f"{name}.sp"
            path.write_text(deck)
            log = folder / f"{name}.log"
            with open(log, "w") as out:
                process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                with _guard:
                    _live.add(process)
                try:
                    code = process.wait()
                finally:
                    with _guard:
                        _live.discard(process)
    finally:
        with _guard:
            _claimed.difference_update(paths)
    if _stopping.is_set() and code != 0:
        raise Stopped(f"{name} was stopped, because another run failed")
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} on {path}; see {log}")
    bad = [line.group(0).strip() for line in FAILURE.finditer(text)]
    if bad:
        raise SimulationError(f"ngspice reported a failure in {path}: {bad[0]}")
    return text


def _stop_all():
    _stopping.set()
    with _guard:
        for process in _live:
            process.terminate()


def side_by_side(*tasks):
    """Call each task (a function of no arguments) on its own thread and return their results in
    order. The first failure ends every other run of the bench and is raised."""
    failures = []

    def guarded(task):
        try:
            return task()
        except BaseException as failure:
            failures.append(failure)
            _stop_all()
            raise

    global _depth
    with _guard:
        _depth += 1
    try:
        with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
            futures = [pool.submit(guarded, task) for task in tasks]
            for future in futures:
                future.exception()
    finally:
        with _guard:
            _depth -= 1
            if _depth == 0:
                _stopping.clear()
    if failures:
        raise next((failure for failure in failures if not isinstance(failure, Stopped)), failures[0])
    return [future.result() for future in futures]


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
