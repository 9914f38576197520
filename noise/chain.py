# ------------------------------------------------------------------------------
# chain.py    ring control chain noise referred to VCTRL
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from pllbench import spice, waveform
from pllbench.vco import RING_START, staircase
from pllbench.waveform import MeasurementError

# ring sensitivity transient: as is, PGATE moved, NGATE moved, VCTRL moved
# INJECT must move the 0.4 mA diodes' gates by about a millivolt, or the slot
# frequencies cannot tell the two gates' weights apart.
SLOTS       = 4
START       = 60e-9
DWELL       = 40e-9
SETTLE      = 15e-9
INJECT      = 4e-6
VCTRL_STEP  = 0.02
MAX_STEP    = 10e-12

# noise sweep
POINTS_PER_DECADE = 20
OUTPUT_SCALE      = 1e-9
GAIN_TOLERANCE    = 0.1
SUM_TOLERANCE     = 0.01

# devices of the ring itself, whose noise the ISF carries
RING_DEVICES = ("xvco.xinv_", "xvco.xsw", "xvco.xbuf_", "xvco.xout_", "xvco.xreset")

MOS_TOTAL = re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$")
RES_PART  = re.compile(r"^onoise_r\.(.+)\.(rbody|rhead)$")


# ------------------------------------------------------------------------------
# Ring sensitivity
# ------------------------------------------------------------------------------
def _ring_lines(title, header, netlist, vdd, band):
    bands = spice.bits(band, 3)
    return [f"* {title}",
            f".include {header}",
            f".include {netlist}",
            f"vdd vdd 0 {vdd}",
            f"ven en 0 {vdd}",
            *[f"vband{bit} band{bit} 0 {vdd * bands[bit]}" for bit in range(3)],
            "xbias vdd 0 en nbias pbias npump bias",
            "xvco vdd 0 vco_en vctrl band0 band1 band2 nbias pbias ck vco"]


def _slots(levels):
    return staircase(levels, start=START, dwell=DWELL)


def sensitivity_deck(header, netlist, vdd, band, vctrl):
    """The ring with its loads through four slots: as is, INJECT drawn from PGATE, INJECT fed
    into NGATE, and VCTRL raised by VCTRL_STEP."""
    lines = _ring_lines("caylock ring sensitivity", header, netlist, vdd, band)
    lines += [spice.driven("vco_en", f"{vdd}"),
              f"vctrl vctrl_src 0 {_slots([vctrl, vctrl, vctrl, vctrl + VCTRL_STEP])}",
              "rctrl vctrl_src vctrl 100",
              f"iinjp xvco.pgate 0 {_slots([0, INJECT, 0, 0])}",
              f"iinjn 0 xvco.ngate {_slots([0, 0, INJECT, 0])}",
              "xpresc vdd 0 ck 0 po presc45",
              "xbuf vdd 0 ck pad buf",
              "cpo po 0 10f",
              "cpad pad 0 0.5p",
              RING_START,
              ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran {MAX_STEP / 2:g} {START + SLOTS * DWELL:.4e} 0 {MAX_STEP:g}",
              "wrdata sensitivity.txt v(ck) v(xvco.pgate) v(xvco.ngate)", ".endc", ".end", ""]
    return "\n".join(lines)


def _mean(time, volts, start, stop):
    span, values = waveform.window(time, volts, start, stop)
    return float(np.trapezoid(values, span) / (span[-1] - span[0]))


def gate_weights(slots):
    """Slopes of frequency against the PGATE and NGATE voltages from the slots' (hz, pgate,
    ngate) means: the first slot as is, the second and third each with one gate moved."""
    base = np.array(slots[0])
    moved = np.array(slots[1:3]) - base
    try:
        weights = np.linalg.solve(moved[:, 1:], moved[:, 0])
    except np.linalg.LinAlgError:
        raise MeasurementError("the two gate steps do not tell the gates apart") from None
    return float(weights[0]), float(weights[1])


def ring_sensitivity(folder, header, netlist, vdd, band, vctrl):
    """Frequency and its slopes against the PGATE and NGATE voltages and against VCTRL."""
    folder = Path(folder)
    spice.run(sensitivity_deck(header, netlist, vdd, band, vctrl), folder, "sensitivity")
    data = spice.read_table(folder / "sensitivity.txt")
    time = data["time"]
    slots = []
    for slot in range(SLOTS):
        start = START + slot * DWELL + SETTLE
        stop = START + (slot + 1) * DWELL
        slots.append((waveform.frequency(time, data["v(ck)"], vdd / 2, start=start, stop=stop),
                      _mean(time, data["v(xvco.pgate)"], start, stop),
                      _mean(time, data["v(xvco.ngate)"], start, stop)))
    per_pgate, per_ngate = gate_weights(slots)
    return {"f0": slots[0][0], "per_pgate": per_pgate, "per_ngate": per_ngate,
            "kvco": (slots[3][0] - slots[0][0]) / VCTRL_STEP}


def nearest_band(table, target, volts):
    """The band whose frequency at volts is nearest target, from a table {band: {vctrl: hz}}."""
    reached = [(abs(curve[volts] - target), band) for band, curve in table.items() if volts in curve]
    if not reached:
        raise MeasurementError(f"no band was measured at {volts} V")
    return min(reached)[1]


def secant_volts(sensitivity, volts, target, low, high):
    """VCTRL at which the ring reaches target, one secant step from volts, inside [low, high]."""
    if not sensitivity["kvco"] > 0:
        raise MeasurementError(f"the ring's gain {sensitivity['kvco']:g} Hz/V is not positive")
    result = volts + (target - sensitivity["f0"]) / sensitivity["kvco"]
    if not low <= result <= high:
        raise MeasurementError(f"the ring reaches {target / 1e6:.0f} MHz only at {result:.3f} V")
    return result


# ------------------------------------------------------------------------------
# Noise deck
# ------------------------------------------------------------------------------
def noise_deck(header, netlist, vdd, band, vctrl, sensitivity, fstart, fstop):
    """Bias and vco at the operating point, VCTRL as the input.

    A harness source forms the frequency deviation from the two gate voltages, each weighted by
    the running ring's slope, so the gates' common noise adds in amplitude, and .noise refers it
    to VCTRL through the same sum.
    """
    weight_p = OUTPUT_SCALE * sensitivity["per_pgate"]
    weight_n = OUTPUT_SCALE * sensitivity["per_ngate"]
    lines = _ring_lines("caylock control chain noise", header, netlist, vdd, band)
    lines += [f"vvco_en vco_en 0 {vdd}", f"vctrl vctrl 0 dc {vctrl} ac 1",
              f"bfreq_p freq_p 0 v = {weight_p:.6e} * v(xvco.pgate)",
              f"bfreq_n freq_n 0 v = {weight_n:.6e} * v(xvco.ngate)",
              f"bfreq freq 0 v = {weight_p:.6e} * v(xvco.pgate) + {weight_n:.6e} * v(xvco.ngate)",
              ".options sparse", ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
              f"ac lin 1 {fstart:g} {fstart:g}",
              "let gain_p = real(v(freq_p))", "let gain_n = real(v(freq_n))",
              "print gain_p gain_n > gains.txt",
              f"noise v(freq) vctrl dec {POINTS_PER_DECADE} {fstart:g} {fstop:g} 1",
              "setplot noise1", "write noise.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Every vector of an ascii raw file of real values, as a dict of arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no noise output at {path}")
    text = path.read_text(errors="replace")
    try:
        head, values = text.split("\nValues:\n", 1)
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", head).group(1))
        listing = head.split("\nVariables:\n", 1)[1].strip().split("\n")
    except (ValueError, AttributeError, IndexError):
        raise MeasurementError(f"{path} is not an ascii raw file") from None
    names = [line.split()[1] for line in listing if len(line.split()) >= 2]
    words = values.split()
    if len(names) != count or points < 1 or len(words) != points * (count + 1):
        raise MeasurementError(f"{path} holds {len(words)} words for {points} points of {count} vectors")
    try:
        table = np.array([float(word) for word in words]).reshape(points, count + 1)
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table[:, 1:])):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def device_noise(columns):
    """Frequency, |gain|^2 from the input to the output, and each device's output noise power.

    The device powers must add up to the output total, so that none is missed.
    """
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in columns:
            raise MeasurementError(f"the noise output lacks {needed}")
    devices = {}
    for name, power in columns.items():
        found = MOS_TOTAL.match(name) or RES_PART.match(name)
        if found:
            devices[found.group(1)] = devices.get(found.group(1), 0.0) + power
    if not devices:
        raise MeasurementError("the noise output names no device")
    output = columns["onoise_spectrum"]
    if np.any(columns["inoise_spectrum"] <= 0) or np.any(output <= 0):
        raise MeasurementError("the noise output holds a power that is not positive")
    summed = sum(devices.values())
    if np.max(np.abs(summed / output - 1)) > SUM_TOLERANCE:
        raise MeasurementError("the device powers do not add up to the output noise")
    return columns["frequency"], output / columns["inoise_spectrum"], devices


def _on_grid(freqs, grid, power):
    return np.exp(np.interp(np.log(freqs), np.log(grid), np.log(np.maximum(power, 1e-300))))


# ------------------------------------------------------------------------------
# Chain noise referred to VCTRL
# ------------------------------------------------------------------------------
def vctrl_noise(folder, header, netlist, vdd, band, vctrl, freqs):
    """The control chain's noise referred to VCTRL in V^2/Hz at freqs, and each device's share.

    The chain is every device of the bias cell and the vco but the ring's inverters, band
    switches, output stages and reset devices, whose noise enters within a stage. The ring's
    slopes and both gains go to sensitivity_figures.txt in folder.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasurementError("the frequencies must be a non-empty list of positive values")
    folder = Path(folder)
    sensitivity = ring_sensitivity(folder, header, netlist, vdd, band, vctrl)
    if not (sensitivity["per_pgate"] < 0 < sensitivity["per_ngate"] and sensitivity["kvco"] > 0):
        raise MeasurementError(f"the ring does not speed up with its starving gates and VCTRL: {sensitivity}")

    fstart, fstop = freqs.min(), max(freqs.max(), freqs.min() * 10)
    spice.run(noise_deck(header, netlist, vdd, band, vctrl, sensitivity, fstart, fstop), folder, "chain_noise")
    gain_p, gain_n = _read_gains(folder / "gains.txt")
    if not (gain_p > 0 and gain_n > 0):
        raise MeasurementError(f"a starving side moves the wrong way with VCTRL: {gain_p:g}, {gain_n:g}")
    kvco_small = (gain_p + gain_n) / OUTPUT_SCALE
    if abs(kvco_small / sensitivity["kvco"] - 1) > GAIN_TOLERANCE:
        raise MeasurementError(f"the small-signal gain {kvco_small / 1e6:.0f} MHz/V is far from the ring's "
                               f"{sensitivity['kvco'] / 1e6:.0f} MHz/V")

    grid, gain, devices = device_noise(read_raw(folder / "noise.raw"))
    shares = {name: _on_grid(freqs, grid, power / gain) for name, power in devices.items()
              if not name.startswith(RING_DEVICES)}
    total = sum(shares.values())
    sensitivity["kvco_small"] = kvco_small
    (folder / "sensitivity_figures.txt").write_text(
        "".join(f"{name} = {value:.6e}\n" for name, value in sensitivity.items()))
    return total, shares


def _read_gains(path):
    if not path.is_file():
        raise MeasurementError(f"nothing printed at {path}")
    found = dict(spice.figures(path.read_text()))
    if "gain_p" not in found or "gain_n" not in found:
        raise MeasurementError(f"{path} lacks the gains")
    return found["gain_p"], found["gain_n"]
