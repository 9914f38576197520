# ------------------------------------------------------------------------------
# isf.py    impulse sensitivity of the ring from charge kicks
# ------------------------------------------------------------------------------
import numpy as np

from pllbench import spice, vco, waveform
from pllbench.waveform import MeasurementError

NODES       = ("ring1", "ring2", "ring3")
KICKS       = 10
SIZES       = (1e-15, 2e-15)
SPACING     = 4
SETTLE      = 1
DEGREE      = 8
WARM        = 50e-9
SETTLED     = 40e-9
WIDTH       = 20e-12
STEPS       = 200
PATTERN     = 4
TOLERANCE   = 0.15


# ------------------------------------------------------------------------------
# Kick schedule
# ------------------------------------------------------------------------------
def schedule(period, kicks=KICKS, sizes=SIZES, nodes=len(NODES), spacing=SPACING, warm=WARM):
    """(time, node, charge) of every kick. Each node gets `kicks` phases spread over one period,
    and at each phase both sizes with both signs, one after the other, every kick `spacing`
    periods after the one before.

    The pair of signs cancels the ring's even-order answer, which at ss reads as a disagreement
    of the sizes. The signs also keep the steps from adding up to a ramp that the fit can't tell
    from a slightly wrong period.
    """
    order = np.argsort((np.arange(kicks) * 0.6180339887) % 1.0)
    phases = (np.arange(kicks) + 0.5) / kicks
    plan = []
    for index in range(kicks):
        for node in range(nodes):
            for size in sizes:
                for sign in ((1, -1) if (index + node) % 2 == 0 else (-1, 1)):
                    slot = len(plan)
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

    The ring is enabled after the operating point, as in the loop, because a ring started from its
    balanced point drifts in period for tens of nanoseconds. Its gates settle within WARM.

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
        spice.driven("vco_en", f"{vdd}"),
        *[spice.driven(name, level) for name, level in bands.items()],
        f"vctrl vctrl_src 0 {vctrl:.6f}",
        "rctrl vctrl_src vctrl 100",
        *vco.RING_WITH_LOAD,
        *kicks,
        vco.RING_START,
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
def design(train, kicks, settle=SETTLE, pattern=PATTERN, degree=DEGREE):
    """Least-squares design of one edge train: a step at each kick, a slow drift, and a fixed
    offset for each place in the prescaler's pattern. Edges within `settle` of a kick are left out."""
    segment = np.searchsorted(kicks, train)
    first = np.searchsorted(train, kicks)
    kept = np.ones(train.size, bool)
    for index in first:
        kept[index:index + settle] = False
    index = np.arange(train.size)[kept]
    scale = np.linspace(-1, 1, train.size)[kept]
    columns = [(segment[kept, None] > np.arange(kicks.size)[None, :]).astype(float),
               np.polynomial.legendre.legvander(scale, degree),
               (index[:, None] % pattern == np.arange(1, pattern)[None, :]).astype(float)]
    return np.hstack(columns), train[kept], index


def phase_steps(edges, kicks, settle=SETTLE, pattern=PATTERN, degree=DEGREE):
    """Shift of the edge trains at each kick in seconds (later edges positive), and the rms
    residual of the fit.

    Each train (rising, falling) is fitted on its own, with its edge times against the edge
    count, so the ring's period and its slow drift are the fitted trend. The prescaler loads one
    ring edge in `pattern`, which the pattern offsets take up.
    """
    kicks = np.asarray(kicks, float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("the kicks must be given in order, at least one")
    fitted, residuals = [], []
    for train in edges:
        train = np.asarray(train, float)
        if train.size < 3 or np.any(np.diff(train) <= 0):
            raise MeasurementError("an edge series holds fewer than three edges or is out of order")
        if kicks[0] <= train[0] or kicks[-1] >= train[-1]:
            raise MeasurementError("a kick falls outside the edge series")
        counts = np.diff(np.searchsorted(train, np.append(kicks, np.inf)))
        if np.any(counts < settle + 2):
            raise MeasurementError(f"a kick leaves fewer than {settle + 2} edges before the next")
        matrix, times, _ = design(train, kicks, settle, pattern, degree)
        solution, _, rank, _ = np.linalg.lstsq(matrix, times - train[0], rcond=None)
        if rank < matrix.shape[1]:
            raise MeasurementError("the edge fit is singular")
        fitted.append(solution[:kicks.size])
        residuals.append(times - train[0] - matrix @ solution)
    return np.mean(fitted, axis=0), float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))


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


def tables(phases, steps, nodes, charges, period, points, sizes=SIZES, tolerance=TOLERANCE):
    """ISF of each node from the larger kicks and from the smaller, on `points` even phases, and
    their disagreement. Each pair of kicks of opposite sign that follow each other is taken as one
    sample. A ring that answers a kick out of proportion to its charge is refused."""
    phases, steps = np.asarray(phases, float), np.asarray(steps, float)
    nodes, charges = np.asarray(nodes), np.asarray(charges, float)
    if charges.size % 2 or np.any(nodes[0::2] != nodes[1::2]) or np.any(charges[0::2] != -charges[1::2]):
        raise MeasurementError("the kicks do not come in pairs of opposite sign at one node")
    gamma = sensitivity(steps, charges, period)
    gamma = 0.5 * (gamma[0::2] + gamma[1::2])
    phases = np.angle(np.exp(2j * np.pi * phases[0::2]) + np.exp(2j * np.pi * phases[1::2])) / (2 * np.pi) % 1.0
    nodes, charges = nodes[0::2], np.abs(charges[0::2])
    found = {}
    for size in sizes:
        picked = np.isclose(charges, size, rtol=1e-6, atol=0)
        found[size] = np.array([on_grid(phases[picked & (nodes == node)], gamma[picked & (nodes == node)], points)
                                for node in range(len(NODES))])
    small, large = found[min(sizes)], found[max(sizes)]
    mismatch = agreement(small, large)
    if mismatch > tolerance:
        raise MeasurementError(f"the ISFs from {min(sizes) * 1e15:g} fC and {max(sizes) * 1e15:g} fC kicks differ "
                               f"by {100 * mismatch:.1f} % rms, over the {100 * tolerance:.0f} % allowed")
    return large, small, mismatch


def measure(folder, header, netlist, vdd, band, vctrl, period, points, kicks=KICKS, sizes=SIZES,
            tolerance=TOLERANCE):
    """ISF of each ring node on `points` even phases after a CK rising edge, from the larger kicks,
    the two sizes' disagreement, and the ring nodes' voltages on the same phases before the kicks."""
    plan = schedule(period, kicks, sizes)
    spice.run(deck(header, netlist, vdd, band, vctrl, period, plan), folder, "isf")
    data = spice.read_table(folder / "isf.txt")
    time = data["time"]
    rises = waveform.crossings(time, data["v(ck)"], vdd / 2, "rise")
    falls = waveform.crossings(time, data["v(ck)"], vdd / 2, "fall")
    rises, falls = rises[rises > SETTLED], falls[falls > SETTLED]
    times = np.array([kick for kick, _, _ in plan])
    settled = rises[rises < times[0] - period]
    if settled.size < 8:
        raise MeasurementError(f"the ring gave {settled.size} settled edges before the kicks")
    measured = float(np.mean(np.diff(settled)))

    steps, residual = phase_steps([rises, falls], times)
    phases = kick_phases(times, rises, measured)
    nodes = np.array([node for _, node, _ in plan])
    charges = np.array([charge for _, _, charge in plan])
    large, small, mismatch = tables(phases, steps, nodes, charges, measured, points, sizes, tolerance)

    # node voltages over the last period before the first kick
    grid = settled[-1] + np.arange(points) / points * measured
    levels = np.array([np.interp(grid, time, data[f"v(xvco.{name})"]) for name in NODES])
    return {"isf": large, "isf_small": small, "mismatch": mismatch, "period": measured, "levels": levels,
            "phases": phases, "steps": steps, "residual": residual}
