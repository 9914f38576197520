# ------------------------------------------------------------------------------
# switching.py    pump, R1 and edge noise from .noise
# ------------------------------------------------------------------------------
import numpy as np

from pllbench import spice
from pllbench.loop import FREF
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


# ------------------------------------------------------------------------------
# Edge jitter of the detector and the divider
# ------------------------------------------------------------------------------
# A switching node's edge is frozen where it crosses VDD/2: every other net of the deck is held at
# its value at that instant and the node itself through the sense resistor, so .noise gives the
# noise current into it and the operating point the current I that moves it. A slow noise current
# i moves the crossing by t_half i / I, where t_half = VDD / (2 slew) is the time from the start of
# the edge to its crossing. White noise is integrated over t_half, once per reference cycle, so
#   S_t(f) = S_white t_half / (I^2 fref) + (t_half / I)^2 flicker / f
# for each node that switches in the edge's path, the nodes taken as independent.
EDGE_FREQS   = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
EDGE_STEP    = 5e-12
EDGE_RAMP    = 50e-12
DIVIDER_CK   = 1e-9
DIVIDER_STOP = 60e-9
EDGE_SLEW    = 5e9


def subckt_nets(text, name):
    """Internal nets of subcircuit `name` in a netlist: every element's nets but the ports."""
    lines, inside, ports = [], False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, ports = True, [word.lower() for word in words[2:]]
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += words[1:]
        elif inside and not words[0].startswith("*"):
            lines.append(words)
    if not lines:
        raise MeasurementError(f"the netlist holds no subcircuit {name}")
    nets = set()
    for words in lines:
        kind = words[0][0].lower()
        plain = [word for word in words[1:] if "=" not in word]
        if kind == "x":
            nets.update(plain[:-1])
        elif kind == "m":
            nets.update(plain[:4])
        elif kind in "rc":
            nets.update(plain[:2])
    return sorted({net.lower() for net in nets} - set(ports) - {"0"})


def crossing_times(time, value, level):
    """Every crossing of level, either way, linearly interpolated."""
    from pllbench import waveform
    return np.sort(np.concatenate([waveform.crossings(time, value, level, "rise"),
                                   waveform.crossings(time, value, level, "fall")]))


def path_crossings(data, nets, start, stop, level, least=EDGE_SLEW):
    """(net, time) of the first crossing of each net inside [start, stop], in time order. Nets
    that cross slower than `least` (V/s) are series nodes inside a stack, whose drift moves no
    edge, and are left out."""
    found = []
    for net in nets:
        column = data.get(f"v({net})")
        if column is None:
            raise MeasurementError(f"the edge run did not record {net}")
        times = crossing_times(data["time"], column, level)
        times = times[(times >= start) & (times <= stop)]
        if times.size and abs(np.interp(times[0], data["time"], np.gradient(column, data["time"]))) >= least:
            found.append((net, float(times[0])))
    return sorted(found, key=lambda item: item[1])


def frozen_deck(lines, snapshots, freqs=EDGE_FREQS, sense=SENSE):
    """The circuit of `lines` with every recorded net held through the sense resistor, and for each
    snapshot (probe net, {net: volts}) the holds set, the operating point's current into the probe
    printed and one .noise at the probe."""
    nets = sorted(snapshots[0][1])
    decade = round(1 / np.log10(freqs[1] / freqs[0]))
    holds = []
    for index, net in enumerate(nets):
        holds += [f"vfrz{index} frz{index} 0 dc 0 ac 1", f"rfrz{index} frz{index} {net} {sense:g}"]
    commands = []
    for point, (probe, volts) in enumerate(snapshots):
        if sorted(volts) != nets:
            raise MeasurementError("every snapshot must hold the same nets")
        commands += [f"alter vfrz{index} dc = {volts[net]:.6f}" for index, net in enumerate(nets)]
        where = nets.index(probe)
        commands += ["op", f"let probe_current = i(vfrz{where})", f"print probe_current > edge_current_{point:02d}.txt",
                     f"noise v({probe},frz{where}) vfrz{where} dec {decade} {freqs[0]:g} {freqs[-1]:g} 1",
                     "setplot noise1", f"wrdata edge_noise_{point:02d}.txt all", "destroy all"]
    return "\n".join([*lines, *holds, ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale",
                       "set wr_vecnames", *commands, ".endc", ".end", ""])


def node_jitter(folder, point, data, net, at, vdd, grid, freqs=EDGE_FREQS, sense=SENSE):
    """Edge-time density (s^2/Hz on grid) that one switching net adds at its crossing at `at`,
    from the frozen run's files of `point`."""
    from pllbench.blocks import read_printed
    from .cycle import device_name, split
    time = data["time"]
    slope = abs(float(np.interp(at, time, np.gradient(data[f"v({net})"], time))))
    if not slope > 0:
        raise MeasurementError(f"{net} does not move at its crossing")
    current = abs(read_printed(folder / f"edge_current_{point:02d}.txt", ("probe_current",))[0])
    if not current > 0:
        raise MeasurementError(f"no current moves {net} at its crossing")
    table = spice.read_table(folder / f"edge_noise_{point:02d}.txt")
    if not np.allclose(table.get("frequency", []), freqs, rtol=1e-6):
        raise MeasurementError(f"the frozen .noise of {net} does not hold the frequencies {list(freqs)}")

    # transistors only: the sense resistors' own 4kT/R is the harness's
    total = [values for name, values in table.items() if device_name(name)]
    flicker_part = [table.get(name + ".1overf", np.zeros(len(freqs))) for name in table if device_name(name)]
    if not total:
        raise MeasurementError(f"the frozen .noise of {net} names no transistor")
    white, flicker = split(freqs, sum(total) / sense ** 2, sum(flicker_part) / sense ** 2)
    half = vdd / (2 * slope)
    grid = np.asarray(grid, float)
    return white * half / (current ** 2 * FREF) + (half / current) ** 2 * flicker / grid


def frozen(folder, lines, data, crossings, vdd, grid, name):
    """Summed edge-time density of the crossings [(net, time)], all frozen in one run."""
    time = data["time"]
    snapshots = [(net, {column[2:-1]: float(np.interp(at, time, values)) for column, values in data.items()
                        if column.startswith("v(")}) for net, at in crossings]
    if not snapshots:
        raise MeasurementError(f"no net of the {name} switches in its edge's path")
    spice.run(frozen_deck(lines, snapshots), folder, f"{name}_frozen")
    return sum(node_jitter(folder, point, data, net, at, vdd, grid) for point, (net, at) in enumerate(crossings))


def detector_lines(header, netlist, vdd, edge):
    """pfd with the pump as its load, REF and FB rising together at `edge`."""
    clock = f"pwl(0 0 {edge - EDGE_RAMP / 2:.4e} 0 {edge + EDGE_RAMP / 2:.4e} {vdd})"
    return ["* caylock detector edges", f".include {header}", f".include {netlist}", f"vdd vdd 0 {vdd}",
            f"ven en 0 {vdd}", *[f"vicp{bit} icp{bit} 0 {vdd * level}" for bit, level in enumerate(spice.bits(5, 4))],
            spice.driven("ref", clock), spice.driven("fb", clock),
            "vctrl vctrl_src 0 0.9", "rctrl vctrl_src vctrl 100",
            "xbias vdd 0 en nbias pbias npump bias",
            "xpfd vdd 0 ref fb up upb dn dnb act pfd",
            "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp",
            *[f"cw_{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb", "act")]]


def divider_lines(header, netlist, vdd, ratio):
    """presc45 and pscnt counting a clean CK at 1 GHz, FB loaded as in the loop."""
    points = [(0.0, 0.0)]
    for cycle in range(int(DIVIDER_STOP / DIVIDER_CK)):
        rise = 1e-9 + cycle * DIVIDER_CK
        points += [(rise, 0.0), (rise + EDGE_RAMP, vdd), (rise + DIVIDER_CK / 2, vdd),
                   (rise + DIVIDER_CK / 2 + EDGE_RAMP, 0.0)]
    clock = "pwl(" + " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")"
    swallow = {f"s{bit}": level for bit, level in enumerate(spice.bits(ratio - 16, 3))}
    return ["* caylock divider edges", f".include {header}", f".include {netlist}", f"vdd vdd 0 {vdd}",
            spice.driven("ck", clock), spice.driven("rstb", f"pwl(0 0 5n 0 5.1n {vdd})"),
            *[spice.driven(name, level * vdd) for name, level in swallow.items()],
            "xpresc vdd 0 ck mod po presc45",
            "xpscnt vdd 0 po rstb s0 s1 s2 mod fb pscnt",
            "cfb fb 0 10f"]


def _transient(folder, lines, nets, stop, name):
    probes = " ".join(f"v({net})" for net in nets)
    spice.run("\n".join([*lines, ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
                         "set wr_vecnames", f"tran {EDGE_STEP / 2:g} {stop:.4e} 0 {EDGE_STEP:g}",
                         f"wrdata {name}.txt {probes}", ".endc", ".end", ""]), folder, name)
    return spice.read_table(folder / f"{name}.txt")


def edge_jitter(folder, header, netlist, vdd, grid, ratio=20):
    """One-sided edge-time densities (s^2/Hz on grid) of the detector and the divider, each
    referred to the detector's input, and the nets that switch in each path."""
    from pllbench import waveform
    text = netlist.read_text() if hasattr(netlist, "read_text") else open(netlist).read()
    level = vdd / 2
    result, paths = {}, {}

    # detector: REF to UP and FB to DN
    edge = 5e-9
    lines = detector_lines(header, netlist, vdd, edge)
    nets = ["ref", "fb", "up", "upb", "dn", "dnb"] + [f"xpfd.{net}" for net in subckt_nets(text, "pfd")]
    data = _transient(folder, lines + [f".ic v(xpfd.rb) = {vdd} v(xpfd.fbb) = {vdd}"], nets, 12e-9, "detector")
    crossings = []
    for output in ("up", "dn"):
        rises = waveform.crossings(data["time"], data[f"v({output})"], level, "rise")
        if rises.size == 0:
            raise MeasurementError(f"{output.upper()} never rose after the edges")
        crossings += path_crossings(data, [n for n in nets if n not in ("ref", "fb")], edge, rises[0], level)
    result["detector"] = frozen(folder, lines, data, crossings, vdd, grid, "detector")
    paths["detector"] = [net for net, _ in crossings]

    # divider: the CK edge that moves PO, PO to FB
    lines = divider_lines(header, netlist, vdd, ratio)
    nets = ["ck", "po", "mod", "fb"] + [f"xpresc.{net}" for net in subckt_nets(text, "presc45")] \
        + [f"xpscnt.{net}" for net in subckt_nets(text, "pscnt")]
    data = _transient(folder, lines, nets, DIVIDER_STOP, "divider")
    time = data["time"]
    fb = waveform.crossings(time, data["v(fb)"], level, "rise")
    fb = fb[fb > DIVIDER_STOP / 2]
    if fb.size == 0:
        raise MeasurementError("FB never rose in the second half of the divider run")
    po = crossing_times(time, data["v(po)"], level)
    po = po[po < fb[0]]
    ck = waveform.crossings(time, data["v(ck)"], level, "rise")
    ck = ck[ck < po[-1]] if po.size else ck[:0]
    if po.size == 0 or ck.size == 0:
        raise MeasurementError("no PO or CK edge leads the FB edge")
    crossings = []
    for group, start, stop, output in (("xpresc.", ck[-1], po[-1], "po"), ("xpscnt.", po[-1], fb[0], "fb")):
        crossings += path_crossings(data, [n for n in nets if n.startswith(group)] + [output], start, stop, level)
    result["divider"] = frozen(folder, lines, data, crossings, vdd, grid, "divider")
    paths["divider"] = [net for net, _ in crossings]
    return result, paths
