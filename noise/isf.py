# ------------------------------------------------------------------------------
# isf.py    impulse sensitivity of the ring from charge kicks
# ------------------------------------------------------------------------------
import numpy as np

from pllbench import spice, waveform
from pllbench.waveform import MeasurementError

NODES       = ("ring1", "ring2", "ring3")
KICKS       = 20
SIZES       = (1e-15, 2e-15)
SPACING     = 5
SETTLE      = 1
WINDOW      = 2
NEAREST     = 8
WARM        = 40e-9
WIDTH       = 20e-12
STEPS       = 200
PATTERN     = 4
TOLERANCE   = 0.15


# ------------------------------------------------------------------------------
# Kick schedule
# ------------------------------------------------------------------------------
def schedule(period, kicks=KICKS, sizes=SIZES, nodes=len(NODES), spacing=SPACING, warm=WARM):
    """(time, node, charge) of every kick. Each node gets `kicks` phases spread over one period,
    every phase once at each size, and every kick sits `spacing` periods after the one before.

    The sign alternates from kick to kick. Steps of one sign add up to a ramp that the fit can't
    tell from a slightly wrong period.
    """
    order = np.argsort((np.arange(kicks) * 0.6180339887) % 1.0)
    phases = (np.arange(kicks) + 0.5) / kicks
    plan = []
    for index in range(kicks):
        for size in sizes:
            for node in range(nodes):
                slot = len(plan)
                sign = 1 if (slot + index) % 2 == 0 else -1
                plan.append((warm + (slot * spacing + phases[order[index]]) * period, node, sign * size))
    return plan


def kick_source(times, size, width=WIDTH):
    """PWL text of triangular current pulses centred on times, each carrying `size` coulombs."""
    peak = 2 * size / width
    points = [(0.0, 0.0)]
    for time in sorted(times):
        points += [(time - width / 2, 0.0), (time, peak), (time + width / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"


def deck(header, netlist, vdd, band, vctrl, period, plan, steps=STEPS, spacing=SPACING):
    """The ring with its bias and loads at band and vctrl, kicked by `plan`.

    The step is not a whole fraction of the period. Trapezoidal steps shift a simulated ring's
    frequency by tens of ppm, by an amount that depends on where its edges fall on the time grid,
    and a kick would move them to another place.
    """
    step = period / (steps + 0.382)
    stop = max(time for time, _, _ in plan) + spacing * period
    kicks = []
    for node, name in enumerate(NODES):
        for number, size in enumerate(sorted({charge for _, _, charge in plan})):
            times = [time for time, where, charge in plan if where == node and charge == size]
            if times:
                kicks.append(f"ikick_{name}_{number} 0 xvco.{name} {kick_source(times, size)}")
    bands = {f"band{bit}": level * vdd for bit, level in enumerate(spice.bits(band, 3))}
    return "\n".join([
        "* caylock ring kicked for its impulse sensitivity",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven_bias en 0 {vdd}",
        spice.driven("vco_en", f"pwl(0 0 1n 0 1.1n {vdd})"),
        *[spice.driven(name, level) for name, level in bands.items()],
        f"vctrl vctrl_src 0 {vctrl:.6f}",
        "rctrl vctrl_src vctrl 100",
        "xbias vdd 0 en nbias pbias npump bias",
        "xvco vdd 0 vco_en vctrl band0 band1 band2 nbias pbias ck vco",
        "xpresc vdd 0 ck 0 po presc45",
        "xbuf vdd 0 ck pad buf",
        "cpo po 0 10f",
        "cpad pad 0 0.5p",
        *kicks,
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "wrdata isf.txt v(ck) v(xvco.ring1) v(xvco.ring2) v(xvco.ring3)",
        ".endc",
        ".end",
        ""])


# ------------------------------------------------------------------------------
# Phase steps
# ------------------------------------------------------------------------------
def clear_periods(trains, kicks, pattern=PATTERN):
    """Mean period of every whole pattern of edges that holds no kick, with its middle time."""
    times, periods = [], []
    for train in trains:
        clear = np.searchsorted(kicks, train[:-pattern]) == np.searchsorted(kicks, train[pattern:])
        times.append(0.5 * (train[pattern:] + train[:-pattern])[clear])
        periods.append(((train[pattern:] - train[:-pattern]) / pattern)[clear])
    times, periods = np.concatenate(times), np.concatenate(periods)
    order = np.argsort(times)
    return times[order], periods[order]


def phase_steps(edges, kicks, settle=SETTLE, window=WINDOW, pattern=PATTERN):
    """Shift of the edge train at each kick, in seconds (later edges positive).

    For each series of edges (rising, falling), `window` edges after the kick, the first `settle`
    left out while the ring's amplitude recovers, are compared with the edges exactly `pattern`
    places before them, less `pattern` periods of the ring's local period (from the nearest whole patterns that
    hold no kick). The prescaler loads
    one ring edge in `pattern`, so it puts the same offsets into both and they cancel.
    """
    kicks = np.asarray(kicks, float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("the kicks must be given in order, at least one")
    if settle + window > pattern:
        raise MeasurementError(f"{settle} settling and {window} compared edges do not fit in a pattern of {pattern}")
    trains = []
    for train in edges:
        train = np.asarray(train, float)
        if train.size < 3 or np.any(np.diff(train) <= 0):
            raise MeasurementError("an edge series holds fewer than three edges or is out of order")
        trains.append(train)
    times, periods = clear_periods(trains, kicks, pattern)
    if times.size < NEAREST:
        raise MeasurementError("too few whole patterns without a kick to follow the ring's period")
    steps = []
    for index, kick in enumerate(kicks):
        shifts = []
        earlier = kicks[index - 1] if index else -np.inf
        later = kicks[index + 1] if index + 1 < kicks.size else np.inf
        for train in trains:
            first = int(np.searchsorted(train, kick))
            after = np.arange(first + settle, first + settle + window)
            before = after - pattern
            if before[0] < 0 or after[-1] >= train.size or train[after[-1]] >= later:
                raise MeasurementError(f"kick {index} at {kick:.4e} s lacks settled edges before the next kick")
            if np.searchsorted(train, earlier) + settle > before[0]:
                raise MeasurementError(f"kick {index} at {kick:.4e} s follows the kick before too closely")
            shifts.append(train[after] - train[before])
        nearest = np.argsort(np.abs(times - kick))[:NEAREST]
        steps.append(np.mean(shifts) - pattern * np.mean(periods[nearest]))
    return np.array(steps)


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------
def kick_phases(kicks, rises, period):
    """Phase of each kick after the last rising reference edge, in periods from 0 to 1."""
    rises = np.asarray(rises, float)
    index = np.searchsorted(rises, kicks) - 1
    if np.any(index < 0):
        raise MeasurementError("a kick comes before the first reference edge")
    return ((np.asarray(kicks) - rises[index]) / period) % 1.0


def on_grid(phases, values, points):
    """Samples at phases (0 to 1) linearly interpolated onto `points` even phases, periodically."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 4 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("the ISF needs four or more finite samples")
    order = np.argsort(phases)
    grid = np.arange(points) / points
    return np.interp(grid, phases[order], values[order], period=1.0)


def sensitivity(steps, charges, period):
    """ISF in rad/C from edge shifts: a later edge is a phase lag."""
    return -2 * np.pi * np.asarray(steps) / period / np.asarray(charges)


def agreement(small, large):
    """RMS difference of two ISFs over the RMS of the second."""
    small, large = np.asarray(small, float), np.asarray(large, float)
    if small.shape != large.shape or small.size == 0:
        raise MeasurementError("the two ISFs differ in shape")
    scale = np.sqrt(np.mean(large ** 2))
    if not scale > 0:
        raise MeasurementError("the larger kicks moved no edge")
    return float(np.sqrt(np.mean((small - large) ** 2)) / scale)


def measure(folder, header, netlist, vdd, band, vctrl, period, points, kicks=KICKS, sizes=SIZES,
            tolerance=TOLERANCE):
    """ISF of each ring node on `points` even phases after a CK rising edge, the two sizes'
    disagreement, and the waveform of the ring nodes over one settled period before the kicks."""
    plan = schedule(period, kicks, sizes)
    spice.run(deck(header, netlist, vdd, band, vctrl, period, plan), folder, "isf")
    data = spice.read_table(folder / "isf.txt")
    time = data["time"]
    rises = waveform.crossings(time, data["v(ck)"], vdd / 2, "rise")
    falls = waveform.crossings(time, data["v(ck)"], vdd / 2, "fall")
    settled = rises[(rises > WARM / 2) & (rises < WARM - period)]
    if settled.size < 10:
        raise MeasurementError(f"the ring gave {settled.size} settled edges before the kicks")
    measured = float(np.mean(np.diff(settled)))

    times = np.array([time for time, _, _ in plan])
    start = WARM / 2
    steps = phase_steps([rises[rises > start], falls[falls > start]], times)
    phases = kick_phases(times, rises, measured)
    nodes = np.array([node for _, node, _ in plan])
    charges = np.array([charge for _, _, charge in plan])
    isf = {}
    for size in sizes:
        picked = np.abs(charges) == size
        rows = []
        for node in range(len(NODES)):
            mine = picked & (nodes == node)
            rows.append(on_grid(phases[mine], sensitivity(steps[mine], charges[mine], measured), points))
        isf[size] = np.array(rows)
    small, large = isf[min(sizes)], isf[max(sizes)]
    mismatch = agreement(small, large)
    if mismatch > tolerance:
        raise MeasurementError(f"the ISFs from {min(sizes) * 1e15:g} fC and {max(sizes) * 1e15:g} fC kicks differ "
                               f"by {100 * mismatch:.1f} % rms, over the {100 * tolerance:.0f} % allowed")

    # node voltages over the last settled period, on the same phases
    reference = settled[-2]
    grid = reference + np.arange(points) / points * measured
    levels = np.array([np.interp(grid, time, data[f"v(xvco.{name})"]) for name in NODES])
    return {"isf": large, "isf_small": small, "mismatch": mismatch, "period": measured,
            "levels": levels, "phases": phases, "steps": steps}
