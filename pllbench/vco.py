# ------------------------------------------------------------------------------
# vco.py    tuning sweeps and tuning-curve figures of the ring
# ------------------------------------------------------------------------------
import numpy as np

from . import spice, waveform
from .waveform import MeasurementError

BANDS = range(8)
VCTRL_LOW, VCTRL_MID, VCTRL_HIGH = 0.5, 0.9, 1.3

# sweep timing: the ring starts once, then steps through the points in one transient
# A reading from 10 to 20 ns after a VCTRL or band step lies within 0.07 % of one
# from 25 to 35 ns at every corner, the spread of a 10 ns window across the
# prescaler's four-period load pattern, so each point is read once it has settled.
START = 60e-9
DWELL = 20e-9
SETTLE = 10e-9
EDGE = 0.2e-9
MAX_STEP = 10e-12

# ring with the prescaler and pad driver as its load
RING_WITH_LOAD = (
    "xbias vdd 0 en nbias pbias npump bias",
    "xvco vdd 0 vco_en vctrl band0 band1 band2 nbias pbias ck vco",
    "xpresc vdd 0 ck 0 po presc45",
    "xbuf vdd 0 ck pad buf",
    "cpo po 0 10f",
    "cpad pad 0 0.5p",
)

# The ring runs from an operating point with EN high and its three nodes low. A
# ring started by EN leaves the floating plates of its off band capacitors low on
# the node that was high, and they pump up over microseconds (0.3 % at ss).
def ring_start(instance="xvco"):
    return ".ic " + " ".join(f"v({instance}.ring{node}) = 0" for node in (1, 2, 3))


RING_START = ring_start()

# supply pushing: the ring held at one point while VDD steps up and back
PUSH_STEP = 0.03
PUSH_DWELL = 50e-9
PUSH_SETTLE = 20e-9


# ------------------------------------------------------------------------------
# tuning-curve figures
# ------------------------------------------------------------------------------
def at_voltage(curve, volts):
    """Frequency of one band's curve {vctrl: hz} at volts, linearly interpolated, never extrapolated."""
    points = sorted(curve.items())
    vctrl = np.array([v for v, _ in points])
    hz = np.array([f for _, f in points])
    if not vctrl[0] - 1e-9 <= volts <= vctrl[-1] + 1e-9:
        raise MeasurementError(f"{volts} V lies outside the sweep {vctrl[0]} to {vctrl[-1]} V")
    return float(np.interp(volts, vctrl, hz))


def band_range(curve, low=VCTRL_LOW, high=VCTRL_HIGH):
    """Lowest and highest frequency of a band over [low, high] V."""
    inside = [f for v, f in curve.items() if low <= v <= high]
    ends = [at_voltage(curve, low), at_voltage(curve, high)]
    values = inside + ends
    return min(values), max(values)


def covered_span(table, hold=900e6, low=VCTRL_LOW, high=VCTRL_HIGH):
    """Ends of the union of band ranges that holds `hold`; (hold, hold) where no band reaches it."""
    if not table:
        raise MeasurementError("the tuning table is empty")
    ranges = sorted(band_range(curve, low, high) for curve in table.values())
    merged = [list(ranges[0])]
    for start, stop in ranges[1:]:
        if start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    for start, stop in merged:
        if start <= hold <= stop:
            return start, stop
    return hold, hold


def overlaps(table, low=VCTRL_LOW, mid=VCTRL_MID, high=VCTRL_HIGH):
    """For each pair of adjacent bands, their shared span over the difference of their mid frequencies, in %."""
    bands = sorted(table)
    if len(bands) < 2:
        raise MeasurementError("overlap needs at least two bands")
    result = {}
    for slow, fast in zip(bands[1:], bands[:-1]):
        lo_a, hi_a = band_range(table[fast], low, high)
        lo_b, hi_b = band_range(table[slow], low, high)
        shared = max(0.0, min(hi_a, hi_b) - max(lo_a, lo_b))
        step = abs(at_voltage(table[fast], mid) - at_voltage(table[slow], mid))
        if step == 0:
            raise MeasurementError(f"bands {fast} and {slow} have the same frequency at {mid} V")
        result[(fast, slow)] = 100.0 * shared / step
    return result


def voltage_for(curve, target):
    """VCTRL at which a band reaches target, by interpolation on its monotonic curve; None if out of range."""
    points = sorted(curve.items())
    vctrl = np.array([v for v, _ in points])
    hz = np.array([f for _, f in points])
    if np.any(np.diff(hz) <= 0):
        raise MeasurementError("the band's frequency does not rise with VCTRL")
    if not hz[0] <= target <= hz[-1]:
        return None
    return float(np.interp(target, hz, vctrl))


def pick_band(table, target, low=VCTRL_LOW, mid=VCTRL_MID, high=VCTRL_HIGH):
    """The band search's choice: of the bands that reach target within [low, high] V, the one
    whose frequency at mid is nearest target."""
    reached = [(abs(at_voltage(curve, mid) - target), band) for band, curve in table.items()
               if band_range(curve, low, high)[0] <= target <= band_range(curve, low, high)[1]]
    if not reached:
        raise MeasurementError(f"no band reaches {target / 1e6:.1f} MHz")
    return min(reached)[1]


def trim_gain(curve, low=0.7, high=1.1):
    """Oscillator gain as the trim measures it: the secant between its two forced voltages."""
    return (at_voltage(curve, high) - at_voltage(curve, low)) / (high - low)


# ------------------------------------------------------------------------------
# sweep deck
# ------------------------------------------------------------------------------
def serpentine(bands, voltages):
    """Every (band, vctrl) point, each band's voltages in alternate order to keep the steps small."""
    return [(band, volts) for index, band in enumerate(bands)
            for volts in (voltages if index % 2 == 0 else voltages[::-1])]


def staircase(levels, start=START, dwell=DWELL, edge=EDGE, lead=()):
    """PWL text that holds levels[i] over slot i, each slot `dwell` long from `start`, after the
    (time, level) points of lead when given."""
    points = list(lead) or [(0.0, levels[0])]
    for index, level in enumerate(levels):
        slot = start + index * dwell
        if index and level != levels[index - 1]:
            points += [(slot, levels[index - 1]), (slot + edge, level)]
    return "pwl(" + " ".join(f"{time:.4e} {level:g}" for time, level in points) + ")"


def sweep_deck(header, netlist, points, vdd, dwell=DWELL, max_step=MAX_STEP, supplies=None, data="sweep.txt"):
    """Bias, ring and the ring's real loads, stepping VCTRL and BAND through the points, and VDD
    through supplies when given (one level a point)."""
    bands = [spice.bits(band, 3) for band, _ in points]
    if supplies is not None and len(supplies) != len(points):
        raise MeasurementError(f"{len(supplies)} supply levels for {len(points)} points")

    # enable and band inputs swing to the supply as the logic's outputs would
    if supplies is None:
        rails, supply, enable = [vdd] * len(points), vdd, f"{vdd}"
    else:
        rails = list(supplies)
        supply = staircase(rails, dwell=dwell)
        enable = supply
    lines = [
        "* caylock ring with bias and loads",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {supply}",
        f"ven_bias en 0 {supply}",
        f"ven en_src 0 {enable}",
        "ren en_src vco_en 1k",
        f"vctrl vctrl_src 0 {staircase([volts for _, volts in points], dwell=dwell)}",
        "rctrl vctrl_src vctrl 100",
        *[spice.driven(f"band{bit}", staircase([rail * code[bit] for rail, code in zip(rails, bands)], dwell=dwell))
          for bit in range(3)],
        *RING_WITH_LOAD,
        RING_START,
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {max_step / 2:g} {START + len(points) * dwell:.4e} 0 {max_step:g}",
        f"wrdata {data} v(ck)",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def sweep(folder, header, netlist, points, vdd, name="sweep", dwell=DWELL, settle=SETTLE, max_step=MAX_STEP):
    """Frequency at each (band, vctrl) point, as a table {band: {vctrl: hz}}. The run and its
    table are named name, so that sweeps of other names can run side by side."""
    spice.run(sweep_deck(header, netlist, points, vdd, dwell, max_step, data=f"{name}.txt"), folder, name)
    data = spice.read_table(folder / f"{name}.txt")
    table = {}
    for index, (band, volts) in enumerate(points):
        slot = START + index * dwell
        hz = waveform.frequency(data["time"], data["v(ck)"], vdd / 2, start=slot + settle, stop=slot + dwell)
        table.setdefault(band, {})[volts] = hz
    return table


# ------------------------------------------------------------------------------
# supply pushing
# ------------------------------------------------------------------------------
def supply_pushing(time, value, level, supplies, start=START, dwell=PUSH_DWELL, settle=PUSH_SETTLE):
    """Frequency change per volt of VDD, in Hz/V, from slots of `dwell` that each hold one supply level.

    Each slot's frequency is read after `settle`, and a straight line in the slot's time is fitted with
    the supply term, so a slow drift of the ring (its bias filter follows VDD over microseconds) drops
    out of the slope. Returns the slope and the slots' frequencies.
    """
    supplies = np.asarray(supplies, dtype=float)
    if supplies.ndim != 1 or supplies.size < 3 or not np.all(np.isfinite(supplies)):
        raise MeasurementError("pushing needs at least three finite supply levels")
    if np.ptp(supplies) == 0:
        raise MeasurementError("the supply never steps")
    slots = start + dwell * np.arange(supplies.size)
    hz = np.array([waveform.frequency(time, value, level, start=slot + settle, stop=slot + dwell)
                   for slot in slots])
    terms = np.column_stack([np.ones(supplies.size), supplies - supplies[0], slots - slots[0]])
    if np.linalg.matrix_rank(terms) < 3:
        raise MeasurementError("the supply steps cannot be told apart from a drift")
    solution, *_ = np.linalg.lstsq(terms, hz, rcond=None)
    return float(solution[1]), hz


def pushing(folder, header, netlist, band, volts, vdd, step=PUSH_STEP, dwell=PUSH_DWELL, settle=PUSH_SETTLE):
    """The ring's supply pushing (Hz/V) at one band and VCTRL, VDD stepped up by `step` and back."""
    supplies = [vdd, vdd + step, vdd]
    deck = sweep_deck(header, netlist, [(band, volts)] * len(supplies), vdd, dwell=dwell, supplies=supplies,
                      data="pushing.txt")
    spice.run(deck, folder, "pushing")
    data = spice.read_table(folder / "pushing.txt")
    return supply_pushing(data["time"], data["v(ck)"], vdd / 2, supplies, dwell=dwell, settle=settle)
