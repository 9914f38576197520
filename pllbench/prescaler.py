# ------------------------------------------------------------------------------
# prescaler.py    modulus schedule, period counts and pscnt's devices
# ------------------------------------------------------------------------------
import numpy as np

from .divider import counts_between
from .waveform import MeasurementError

TERMINALS = ("drain", "gate", "source", "body")


def swallow_moduli(swallows, groups):
    """Commanded modulus of each prescaler period: for each S, `groups` groups of four with S fives first."""
    if groups < 1:
        raise MeasurementError(f"at least one group of four periods is needed, not {groups}")
    moduli = []
    for swallow in swallows:
        if swallow not in range(5):
            raise MeasurementError(f"S must be 0 to 4, not {swallow}")
        moduli += ([5] * swallow + [4] * (4 - swallow)) * groups
    return moduli


def mod_moves(start, period, commanded):
    """PO rising edges after which MOD must move, as (time, rising) pairs.

    The commanded periods follow one another from start, MOD is low before the first and after
    the last, and the period from a PO rising edge on divides by 5 when MOD moved high after it.
    """
    rises = start + period * np.concatenate([[0], np.cumsum(commanded)])
    moves, level = [], 4
    for rise, modulus in zip(rises, list(commanded) + [4]):
        if modulus not in (4, 5):
            raise MeasurementError(f"a commanded modulus must be 4 or 5, not {modulus}")
        if modulus != level:
            moves.append((float(rise), modulus == 5))
            level = modulus
    return moves


def period_misses(clock, output, commanded):
    """Clock cycles in each output period and the number of periods that differ from their command.

    The period from output[j] to output[j + 1] is judged against commanded[j], so output must hold
    at least one edge more than commanded. An output period with no clock edge in it can't come
    from a counter and fails, as do missing, unsorted or non-finite edges.
    """
    clock = np.asarray(clock, dtype=float)
    output = np.asarray(output, dtype=float)
    commanded = np.asarray(commanded)
    if clock.ndim != 1 or output.ndim != 1 or commanded.ndim != 1:
        raise MeasurementError("edges and moduli must be flat lists")
    if commanded.size == 0 or not np.all(np.isin(commanded, (4, 5))):
        raise MeasurementError("every commanded modulus must be 4 or 5")
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(output))):
        raise MeasurementError("an edge time is not finite")
    if output.size < commanded.size + 1:
        raise MeasurementError(f"{output.size} output edges for {commanded.size} commanded periods, "
                               "an edge is missing")
    counts = counts_between(clock, output[:commanded.size + 1])
    if np.any(counts == 0):
        raise MeasurementError("an output period holds no clock edge, so clock and output are swapped "
                               "or the output is not divided from this clock")
    return int(np.sum(counts != commanded)), counts


def devices_on(text, subckt, net, terminal):
    """Lines of the MOS instances in subckt whose `terminal` is on net, and its capacitors to VSS.

    A MOS instance is an X line with drain, gate, source and body nodes, then a model name that
    holds fet, then its sizes. Both lists keep the netlist's order.
    """
    if terminal not in TERMINALS:
        raise MeasurementError(f"terminal must be one of {TERMINALS}, not {terminal!r}")
    lines = _subckt_lines(text, subckt)
    devices, capacitors = [], []
    for line in lines:
        words = line.split()
        if words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5].lower():
            if words[1 + TERMINALS.index(terminal)].upper() == net.upper():
                devices.append(line)
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise MeasurementError(f"capacitor line not understood in {subckt}: {line}")
            if {words[1].upper(), words[2].upper()} == {net.upper(), "VSS"}:
                capacitors.append(line)
        elif words[0][0] in "Xx":
            raise MeasurementError(f"instance line not understood in {subckt}: {line}")
    if not devices:
        raise MeasurementError(f"no MOS device in {subckt} has its {terminal} on {net}")
    return devices, capacitors


def _subckt_lines(text, subckt):
    body, inside = [], False
    for raw in text.split("\n"):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return body
        elif inside:
            if line.startswith("+"):
                raise MeasurementError(f"continuation lines are not read in {subckt}")
            body.append(line)
    raise MeasurementError(f"no complete subcircuit {subckt} in the netlist")


def renamed(line, nodes, name):
    """A MOS instance line with a new name and new drain, gate, source and body nodes."""
    words = line.split()
    if len(nodes) != 4:
        raise MeasurementError("a MOS instance takes four nodes")
    return " ".join([name, *nodes, *words[5:]])

