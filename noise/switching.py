# ------------------------------------------------------------------------------
# switching.py    pump, R1 and edge noise from .noise
# ------------------------------------------------------------------------------
import numpy as np

from pllbench import spice
from pllbench.waveform import MeasurementError


SENSE = 10.0
FREQS = tuple(10.0 ** np.arange(3, 8.01, 0.5))


# ------------------------------------------------------------------------------
# Pump and R1 at lock
# ------------------------------------------------------------------------------
def lock_deck(header, netlist, vdd, code, vctrl, freqs=FREQS, sense=SENSE):
    """Bias and pump with UP and DN both on, VCTRL held at vctrl through a sense resistor, and a
    loop filter with VC1 held, whose VCTRL side shows R1's noise."""
    levels = {"en": 1, "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    levels |= {f"icp{bit}": level for bit, level in enumerate(spice.bits(code, 4))}
    decade = round(1 / np.log10(freqs[1] / freqs[0]))
    return "\n".join([
        "* caylock pump and R1 noise at lock",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        *[f"v{name} {name} 0 {level * vdd}" for name, level in levels.items()],
        "xbias vdd 0 en nbias pbias npump bias",
        "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp",
        f"vhold hold 0 dc {vctrl:.6f} ac 1",
        f"rsense hold vctrl {sense:g}",
        f"vhold1 vc1 0 dc {vctrl:.6f} ac 1",
        "xlpf vctrl_r1 vc1 0 lpf",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(vctrl,hold) vhold dec {decade} {freqs[0]:g} {freqs[-1]:g}",
        "setplot noise1",
        "wrdata pump_noise.txt onoise_spectrum",
        "destroy all",
        f"noise v(vctrl_r1) vhold1 dec {decade} {freqs[0]:g} {freqs[-1]:g}",
        "setplot noise1",
        "wrdata r1_noise.txt onoise_spectrum",
        ".endc",
        ".end",
        ""])


def spectrum(path, freqs):
    """The onoise_spectrum column of a wrdata file, checked against the frequencies."""
    table = spice.read_table(path)
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise MeasurementError(f"{path} lacks the frequency or the noise column")
    if table["frequency"].size != len(freqs) or not np.allclose(table["frequency"], freqs, rtol=1e-6):
        raise MeasurementError(f"{path} does not hold the frequencies {list(freqs)}")
    psd = table["onoise_spectrum"]
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise MeasurementError(f"{path} holds a density that is not positive")
    return psd


def at_lock(folder, header, netlist, vdd, code, vctrl, grid, freqs=FREQS, sense=SENSE):
    """Pump output current noise with both sides on (A^2/Hz) on `grid`, and R1's voltage density
    at the lowest frequency (V^2/Hz)."""
    spice.run(lock_deck(header, netlist, vdd, code, vctrl, freqs, sense), folder, "lock_noise")
    pump = spectrum(folder / "pump_noise.txt", freqs) / sense ** 2
    pump = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(pump)))
    r1 = spectrum(folder / "r1_noise.txt", freqs)
    return pump, float(r1[0])
