# ------------------------------------------------------------------------------
# budget.py    loop transfers, noise sources and the jitter budget
# ------------------------------------------------------------------------------
from dataclasses import dataclass, fields
import math

import numpy as np

BOLTZMANN = 1.380649e-23
OUTPUT_HZ = 1.0e9
LOW_HZ, HIGH_HZ = 10e3, 25e6


# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------
def _grid(f):
    """Frequency grid as a float array: one dimension, finite, positive, strictly rising."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0:
        raise ValueError(f"the frequency grid must be a non-empty vector, not shape {f.shape}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("the frequency grid must hold finite positive frequencies")
    if np.any(np.diff(f) <= 0):
        raise ValueError("the frequency grid must rise strictly")
    return f


def _density(values, shape, what):
    """A power spectral density of the given shape: finite and never negative."""
    values = np.asarray(values, dtype=float)
    if values.shape != shape:
        raise ValueError(f"{what} has shape {values.shape}, not {shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} holds a value that is not finite")
    if np.any(values < 0):
        raise ValueError(f"{what} holds a negative density")
    return values


def _positive(value, what, zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be a number, not {value!r}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ValueError(f"{what} must be finite and {'non-negative' if zero else 'positive'}, not {value}")
    return value


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Loop:
    """Charge-pump loop with the filter R1 + 1/sC1 in parallel with 1/sC2."""
    icp_a: float
    kvco_hz_per_v: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    ratio: float
    fref_hz: float
    delay_s: float = 0.0
    lag_s: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            checked = _positive(getattr(self, field.name), field.name, zero=field.name in ("delay_s", "lag_s"))
            object.__setattr__(self, field.name, checked)


def filter_impedance(loop, f):
    """Z(s) of the filter in ohms."""
    s = 2j * np.pi * _grid(f)
    branch = loop.r1_ohm + 1 / (s * loop.c1_f)
    return branch / (1 + s * loop.c2_f * branch)


def open_loop(loop, f):
    """L(s) = Icp Kvco Z(s) / (N s) e^(-s delay) / (1 + s lag).

    The detector gives Icp/2pi A/rad and the ring 2pi Kvco/s rad/V, so the two 2pi cancel and Kvco
    stays in Hz/V.
    """
    s = 2j * np.pi * _grid(f)
    return (loop.icp_a * loop.kvco_hz_per_v * filter_impedance(loop, f) / (loop.ratio * s)
            * np.exp(-s * loop.delay_s) / (1 + s * loop.lag_s))


def closed_loop(loop, f):
    """H = L / (1 + L), from the reference phase to the output phase over N."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def error_function(loop, f):
    """1 - H = 1 / (1 + L), from a ring's free-running phase to the output phase."""
    return 1 / (1 + open_loop(loop, f))


# ------------------------------------------------------------------------------
# sources, each a one-sided S_phi (rad^2/Hz) of the output
# ------------------------------------------------------------------------------
def vctrl_source(loop, f, psd_v2):
    """Noise referred to VCTRL (V^2/Hz): S_phi = Kvco^2 S_v / f^2 |1 - H|^2."""
    f = _grid(f)
    psd = _density(psd_v2, f.shape, "the VCTRL density")
    return loop.kvco_hz_per_v ** 2 * psd / f ** 2 * np.abs(error_function(loop, f)) ** 2


def r1_divider(loop, f):
    """VCTRL over a voltage in series with R1, with the pump open: (1/sC2) / (R1 + 1/sC1 + 1/sC2)."""
    s = 2j * np.pi * _grid(f)
    return (1 / (s * loop.c2_f)) / (loop.r1_ohm + 1 / (s * loop.c1_f) + 1 / (s * loop.c2_f))


def r1_source(loop, f, temp_k):
    """R1's 4kTR in VC1's branch, divided onto VCTRL and carried as a VCTRL source.

    The divider is flat below the filter's pole and |1 - H|^2 / f^2 rises as f^2 below the loop
    bandwidth, so the result is a band-pass.
    """
    f = _grid(f)
    thermal = 4 * BOLTZMANN * _positive(temp_k, "the temperature") * loop.r1_ohm
    return vctrl_source(loop, f, thermal * np.abs(r1_divider(loop, f)) ** 2)


def pump_source(loop, f, psd_a2, duty):
    """Pump output current noise (A^2/Hz while on), on for the fraction duty of each cycle.

    S_phi = duty S_i (2pi / Icp)^2 N^2 |H|^2.
    """
    f = _grid(f)
    psd = _density(psd_a2, f.shape, "the pump density")
    duty = _positive(duty, "the duty", zero=True)
    if duty > 1:
        raise ValueError(f"the duty must lie in 0 to 1, not {duty}")
    return (duty * psd * (2 * np.pi / loop.icp_a) ** 2 * loop.ratio ** 2
            * np.abs(closed_loop(loop, f)) ** 2)


def timing_source(loop, f, psd_s2_per_hz):
    """Edge jitter of the divider or detector at the detector input (s^2/Hz).

    S_phi(f) = (2 pi fref)^2 S_t(f) N^2 |H(f)|^2, where S_t is the one-sided density of the edge
    times' deviation, sampled once a reference cycle.
    """
    f = _grid(f)
    psd = _density(psd_s2_per_hz, f.shape, "the timing density")
    return (2 * np.pi * loop.fref_hz) ** 2 * psd * loop.ratio ** 2 * np.abs(closed_loop(loop, f)) ** 2


def ring_source(loop, f, isf, devices, f0):
    """Free-running ring phase from its devices through the ISF, then through |1 - H|^2.

    isf is [nodes, points] in rad/C, sampled evenly over one period of the ring at f0. Each device is
    (node or tuple of nodes, white A^2/Hz [points], flicker A^2 [points]), S_i = white + flicker/f.
    A tuple is one current into every listed node, so its ISFs add in amplitude. Per device:
      white:   mean((G sqrt(white))^2) / (2 pi f)^2
      flicker: mean(G sqrt(flicker))^2 / f / (2 pi f)^2
    The ring's phase at f0 is scaled to the 1.0 GHz output by (OUTPUT_HZ / f0)^2.
    """
    f = _grid(f)
    f0 = _positive(f0, "the ring's frequency")
    isf = np.asarray(isf, dtype=float)
    if isf.ndim != 2 or isf.size == 0:
        raise ValueError(f"the ISF must be a non-empty [nodes, points] array, not shape {isf.shape}")
    if not np.all(np.isfinite(isf)):
        raise ValueError("the ISF holds a value that is not finite")
    if len(devices) == 0:
        raise ValueError("the ring has no devices")
    nodes, points = isf.shape

    white_sum, flicker_sum = 0.0, 0.0
    for index, device in enumerate(devices):
        try:
            where, white, flicker = device
        except (TypeError, ValueError):
            raise ValueError(f"device {index} is not (nodes, white, flicker)") from None
        where = where if isinstance(where, tuple) else (where,)
        if not where or not all(isinstance(n, (int, np.integer)) and 0 <= n < nodes for n in where):
            raise ValueError(f"device {index} names nodes {where} outside 0 to {nodes - 1}")
        white = _density(white, (points,), f"device {index}'s white density")
        flicker = _density(flicker, (points,), f"device {index}'s flicker coefficient")
        gamma = isf[list(where)].sum(axis=0)
        white_sum += np.mean(gamma ** 2 * white)
        flicker_sum += np.mean(gamma * np.sqrt(flicker)) ** 2

    free = (white_sum + flicker_sum / f) / (2 * np.pi * f) ** 2 * (OUTPUT_HZ / f0) ** 2
    return free * np.abs(error_function(loop, f)) ** 2


# ------------------------------------------------------------------------------
# jitter and budget
# ------------------------------------------------------------------------------
def _integral(f, psd, low, high):
    """Integral of psd over [low, high], each interval taken as a power law (exact for f^k)."""
    if not (f[0] <= low < high <= f[-1]):
        raise ValueError(f"the grid {f[0]:g} to {f[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inner = (f > low) & (f < high)
    ends = np.array([low, high])
    with np.errstate(divide="ignore"):
        logs = np.interp(np.log(ends), np.log(f), np.log(psd))
    grid = np.concatenate([[low], f[inner], [high]])
    values = np.concatenate([[np.exp(logs[0])], psd[inner], [np.exp(logs[1])]])

    a, b = grid[:-1], grid[1:]
    pa, pb = values[:-1], values[1:]
    total = 0.0
    for fa, fb, va, vb in zip(a, b, pa, pb):
        if va <= 0 or vb <= 0:
            total += 0.5 * (va + vb) * (fb - fa)
            continue
        exponent = math.log(vb / va) / math.log(fb / fa)
        if abs(exponent + 1) < 1e-9:
            total += va * fa * math.log(fb / fa)
        else:
            total += va * fa / (exponent + 1) * ((fb / fa) ** (exponent + 1) - 1)
    return total


def jitter_s(f, psd, f0, low=LOW_HZ, high=HIGH_HZ):
    """rms time jitter: sqrt(integral of S_phi from low to high) / (2 pi f0)."""
    f = _grid(f)
    psd = _density(psd, f.shape, "the phase density")
    f0 = _positive(f0, "the carrier")
    return math.sqrt(_integral(f, psd, _positive(low, "low"), _positive(high, "high"))) / (2 * np.pi * f0)


def budget(f, sources, f0, low=LOW_HZ, high=HIGH_HZ):
    """Total rms jitter (s) of the summed sources and each source's share of the total power."""
    f = _grid(f)
    if not sources:
        raise ValueError("the budget has no sources")
    powers = {name: jitter_s(f, psd, f0, low, high) ** 2 for name, psd in sources.items()}
    total = sum(powers.values())
    if total <= 0:
        raise ValueError("the sources hold no power between the limits")
    return math.sqrt(total), {name: power / total for name, power in powers.items()}


def plot(path, f, sources, f0):
    """L(f) = S_phi / 2 in dBc/Hz by source and their sum, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    f = _grid(f)
    if not sources:
        raise ValueError("the plot has no sources")
    checked = {name: _density(psd, f.shape, f"source {name}") for name, psd in sources.items()}
    total = sum(checked.values())
    rms, _ = budget(f, checked, f0)

    def dbc(psd):
        return 10 * np.log10(np.maximum(psd / 2, 1e-300))

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for name, psd in checked.items():
        axes.semilogx(f, dbc(psd), linewidth=1, label=name)
    axes.semilogx(f, dbc(total), color="black", linewidth=2, label=f"sum, {rms * 1e12:.2f} ps rms")
    axes.axvspan(LOW_HZ, HIGH_HZ, color="0.92", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"phase noise estimate at {f0 / 1e9:.3g} GHz")
    floor = np.max(dbc(total)) - 100
    axes.set_ylim(bottom=max(floor, np.min(dbc(total)) - 20))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path
