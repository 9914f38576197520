# ------------------------------------------------------------------------------
# cycle.py    ring device noise at bias points through the cycle
# ------------------------------------------------------------------------------
import re

import numpy as np

from pllbench import spice, vco
from pllbench.waveform import MeasurementError

from .isf import NODES

SENSE       = 10.0
FREQS       = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
CARRIER        = 1e9
FLICKER_LOW    = 1e5
FLICKER_TOP    = 1e7

# Ring devices: the inverters, the starving devices' channels, the band switches and the taps.
# Everything upstream of the starving gates belongs to the control chain.
RING_DEVICE = re.compile(r"^xvco\.x(inv|starve|reset|sw|buf|out)_?\w*$")
VECTOR      = re.compile(r"^onoise\.[a-z]\.(?P<device>[\w.]+?)\.[a-z]sky130_fd_pr__\w+$")


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
def split(freqs, total, flicker_part, carrier=CARRIER, flicker_low=FLICKER_LOW, flicker_top=FLICKER_TOP):
    """White level (A^2/Hz) and flicker coefficient (A^2, S = flicker / f) of one device.

    The white level is the total less the flicker part at `carrier`, because a ring upconverts
    white current noise from around its harmonics, and noise behind a band capacitor or a gate
    reaches the node more strongly there than at low frequency. The flicker coefficient is the
    geometric mean of f times the flicker part from `flicker_low` to `flicker_top`, around the
    loop bandwidth, where the error function lets the ring's flicker through. The kit's flicker
    falls as about f^-0.85, so the coefficient holds within a factor of 1.5 over that range.
    """
    freqs, total, flicker_part = (np.asarray(value, float) for value in (freqs, total, flicker_part))
    if freqs.ndim != 1 or freqs.shape != total.shape or freqs.shape != flicker_part.shape or freqs.size < 3:
        raise MeasurementError("the split needs three or more frequencies, one density each")
    for values in (freqs, total, flicker_part):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasurementError("a noise density is negative or not a number")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise MeasurementError("the frequencies must rise from above zero")
    if np.any(flicker_part > total * (1 + 1e-6)):
        raise MeasurementError("the flicker part exceeds the device's total")
    top = np.interp(np.log(carrier), np.log(freqs), np.log(np.maximum(total, 1e-300)))
    top_flicker = np.interp(np.log(carrier), np.log(freqs), np.log(np.maximum(flicker_part, 1e-300)))
    white = max(float(np.exp(top) - np.exp(top_flicker)), 0.0)
    band = (freqs >= flicker_low) & (freqs <= flicker_top)
    if np.count_nonzero(band) < 2:
        raise MeasurementError(f"fewer than two frequencies from {flicker_low:g} to {flicker_top:g} Hz")
    scaled = flicker_part[band] * freqs[band]
    if not np.all(scaled > 0):
        return white, 0.0
    return white, float(np.exp(np.mean(np.log(scaled))))


def device_name(vector):
    """Instance path of the device behind a per-device noise vector, or None for a part or a total."""
    found = VECTOR.match(vector.lower())
    return found.group("device") if found else None


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(header, netlist, vdd, band, vctrl, levels, freqs=FREQS, sense=SENSE):
    """The ring, its bias and its loads with the ring nodes held at each column of levels in turn,
    and one .noise for each held node at each point."""
    levels = np.asarray(levels, float)
    if levels.ndim != 2 or levels.shape[0] != len(NODES) or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"the bias points must be a finite {len(NODES)} by N array")
    bands = {f"band{bit}": level * vdd for bit, level in enumerate(spice.bits(band, 3))}
    lines = [
        "* caylock ring noise at bias points through the cycle",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vvco_en vco_en 0 {vdd}",
        *[f"v{name} {name} 0 {level}" for name, level in bands.items()],
        f"vctrl vctrl_src 0 {vctrl:.6f}",
        "rctrl vctrl_src vctrl 100",
        *vco.RING_WITH_LOAD]
    for node, name in enumerate(NODES):
        lines += [f"vhold_{name} hold_{name} 0 dc {levels[node, 0]:.6f} ac 1",
                  f"rsense_{name} hold_{name} xvco.{name} {sense:g}"]
    commands = ["set sqrnoise"]
    decade = np.log10(freqs[1] / freqs[0])
    for point in range(levels.shape[1]):
        for node, name in enumerate(NODES):
            commands.append(f"alter vhold_{name} dc = {levels[node, point]:.6f}")
        for node, name in enumerate(NODES):
            commands += [f"noise v(xvco.{name},hold_{name}) vhold_{name} dec {round(1 / decade)} "
                         f"{freqs[0]:g} {freqs[-1]:g} 1",
                         "setplot noise1",
                         f"wrdata cycle_{point:02d}_{node}.txt all",
                         "destroy all"]
    return "\n".join(lines + [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
                              "set wr_vecnames", *commands, ".endc", ".end", ""])


def read_point(path, freqs, sense=SENSE):
    """{device: (white A^2/Hz, flicker A^2)} of the ring devices at one held node and point."""
    table = spice.read_table(path)
    column = table.get("frequency")
    if column is None or column.size != len(freqs) or not np.allclose(column, freqs, rtol=1e-6):
        raise MeasurementError(f"{path} does not hold the frequencies {list(freqs)}")
    found = {}
    for vector, values in table.items():
        device = device_name(vector)
        if device and RING_DEVICE.match(device):
            flicker = table.get(vector + ".1overf", np.zeros_like(values))
            found[device] = split(freqs, values / sense ** 2, flicker / sense ** 2)
    if not found:
        raise MeasurementError(f"{path} holds no ring device's noise")
    return found


def measure(folder, header, netlist, vdd, band, vctrl, levels, freqs=FREQS):
    """White (A^2/Hz) and flicker (A^2) current injected by every ring device into every ring
    node at every bias point, as {device: (white [nodes, points], flicker [nodes, points])}."""
    levels = np.asarray(levels, float)
    spice.run(deck(header, netlist, vdd, band, vctrl, levels, freqs), folder, "cycle")
    result = {}
    for point in range(levels.shape[1]):
        for node in range(len(NODES)):
            for device, (white, flicker) in read_point(folder / f"cycle_{point:02d}_{node}.txt", freqs).items():
                parts = result.setdefault(device, (np.zeros(levels.shape), np.zeros(levels.shape)))
                parts[0][node, point], parts[1][node, point] = white, flicker
    return result


def sources(result, least=0.01):
    """ring_source's device list: one independent entry for each device and node that takes more
    than `least` of that device's largest share."""
    entries = []
    for device, (white, flicker) in sorted(result.items()):
        power = white.mean(axis=1) + flicker.mean(axis=1) / 1e6
        if not np.any(power > 0):
            continue
        for node in np.nonzero(power >= least * power.max())[0]:
            entries.append((device, int(node), white[node], flicker[node]))
    return entries
