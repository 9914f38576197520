# ------------------------------------------------------------------------------
# loop.py    transistor loop deck, preset and phase-step figures
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import spice, vco, waveform
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

FREF = 50e6
NRATIO = 20
STEP = 2e-9
SETTLED_CYCLES = 4
CYCLES = 50
EDGE = 50e-12
MAX_STEP = 20e-12
RESET_RELEASE = 60e-9
REFINE_STEPS = 3
STEP_TOLERANCE = 50e-12
SETTLED_TOLERANCE = 100e-12
LOCK_WINDOW = 250e-12
LOCK_RUN = 10

# blocks whose supply current the closed run reads apart, and the sum's tolerance
SUPPLY_BLOCKS = ("bias", "pfd", "pwchk", "cp", "vforce", "vco", "presc45", "pscnt", "buf")
SUPPLY_SUM_TOLERANCE = 0.01

# Trim constant: ICP code times Kvco (MHz/V) at N = 16, the rule that the trim logic applies.
# With 150 mV of ICP*R1 per code it sets ICP*R1*Kvco/N = 2*pi*2.3 MHz.
K0 = 1536.0


def pump_code(kvco_hz_per_volt, nratio=NRATIO, k0=K0):
    """ICP = round(K0 * N / 16 / Kvco), clamped to 1..15, with the clamp reported."""
    if not kvco_hz_per_volt > 0:
        raise MeasurementError(f"the oscillator gain must be positive, not {kvco_hz_per_volt:g} Hz/V")
    ideal = k0 * nratio / 16 / (kvco_hz_per_volt / 1e6)
    code = int(np.floor(ideal + 0.5))
    return min(max(code, 1), 15), not 1 <= code <= 15


def reference_edges(first, settled=SETTLED_CYCLES, cycles=CYCLES, step=STEP):
    """Start times of the REF rising ramps: settled cycles in phase, then `cycles` advanced by step."""
    index = np.arange(settled + cycles)
    return first + index / FREF - np.where(index >= settled, step, 0.0)


def reference_source(edges, vdd):
    """PWL text of a REF clock with EDGE ramps that rises at each of edges, half a period high."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + 0.5 / FREF, vdd), (edge + 0.5 / FREF + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def split_supplies(text, blocks=SUPPLY_BLOCKS):
    """The caylock top netlist with the VDD pin of each block on its own port VDD_<block>.

    The VDD port is replaced by one port a block in the order of blocks, and every instance of a
    listed cell is moved to its cell's port. The text must hold the caylock subcircuit with VDD as
    its first port, an instance of every listed cell, and no other element on
    VDD, so that the block currents add up to the supply current.
    """
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)

    ports = [f"VDD_{block.upper()}" for block in blocks]
    found, opened, out = set(), False, []
    for line in logical:
        words = line.split()
        if not words or words[0].startswith("*"):
            if opened:
                out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "caylock":
            if len(words) < 3 or words[2].upper() != "VDD":
                raise MeasurementError("the caylock subcircuit does not begin its ports with VDD")
            pins = [*ports, *words[3:]]
            opened = True
            out.append("* caylock with one supply port a block, for the block powers")
            out.append(" ".join([".subckt", "caylock_supplies", *pins]))
            continue
        if not opened:
            raise MeasurementError(f"a line before the caylock subcircuit: {line.strip()}")
        if head == ".ends":
            opened = False
            out.append(".ends caylock_supplies")
            continue
        nodes = [word.upper() for word in words[1:]]
        if "VDD" not in nodes:
            out.append(line)
            continue
        cell = words[-1].lower()
        if not head.startswith("x") or cell not in blocks:
            raise MeasurementError(f"VDD reaches {words[0]} outside the listed blocks")
        found.add(cell)
        supply = f"VDD_{cell.upper()}"
        out.append(" ".join([words[0], *(supply if word.upper() == "VDD" else word for word in words[1:-1]),
                             words[-1]]))
    if opened:
        raise MeasurementError("the caylock subcircuit has no .ends")
    missing = [block for block in blocks if block not in found]
    if missing:
        raise MeasurementError(f"no instance of {', '.join(missing)} in the caylock subcircuit")
    return "\n".join(out) + "\n"


def supply_sources(blocks=SUPPLY_BLOCKS):
    """A 0 V source from vdd to each block's supply port, whose current is that block's."""
    return [f"vsup_{block} vdd vdd_{block} 0" for block in blocks]


def deck(header, netlist, vdd, band, code, preset, ref_edges, stop, pump_on, supplies=False):
    """The whole caylock deck at one corner, preset to `preset` volts in `band`.

    The detector has three stable DC states, so its two state nodes are set idle for the operating
    point. The pump is enabled from the start, because it takes about 150 ns to wake. The ring runs
    from its nodes held low, as in the tuning sweeps, so it does not creep away from the preset.
    With supplies, the deck holds its own copy of the top netlist in which each block draws through
    its own 0 V source from vdd.
    """
    levels = {"en": 1, "cp_en": int(pump_on), "force": 0}
    levels |= {f"fsel{bit}": 0 for bit in range(3)}
    levels |= {f"band{bit}": level for bit, level in enumerate(spice.bits(band, 3))}
    levels |= {f"icp{bit}": level for bit, level in enumerate(spice.bits(code, 4))}
    levels |= {f"s{bit}": level for bit, level in enumerate(spice.bits(NRATIO - 16, 3))}
    sources = [spice.driven(name, level * vdd) for name, level in levels.items()]
    ref = reference_source(ref_edges, vdd) if len(ref_edges) else "0"
    top = ROOT / "circuits" / "caylock.spice"
    if supplies:
        included = [split_supplies(top.read_text()), *supply_sources()]
        instance = " ".join(["xpll", *(f"vdd_{block}" for block in SUPPLY_BLOCKS), "0"])
        traced = " " + " ".join(f"i(vsup_{block})" for block in SUPPLY_BLOCKS)
        cell = "caylock_supplies"
    else:
        included, instance, traced, cell = [f".include {top}"], "xpll vdd 0", "", "caylock"
    return "\n".join([
        "* caylock transistor loop",
        f".include {header}",
        f".include {netlist}",
        *included,
        f"vdd vdd 0 {vdd}",
        *sources,
        spice.driven("vco_en", f"{vdd}"),
        spice.driven("rstb", f"pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 1e-10:.3e} {vdd})"),
        spice.driven("ref", ref),
        f"{instance} en vco_en cp_en ref rstb force fsel0 fsel1 fsel2 band0 band1 band2",
        f"+ icp0 icp1 icp2 icp3 s0 s1 s2 vctrl vc1 ck fb pad wide {cell}",
        "cpad pad 0 0.5p",
        f".ic v(vctrl) = {preset:.6f} v(vc1) = {preset:.6f} v(xpll.xcp.dum) = {preset:.6f}",
        f".ic v(xpll.xpfd.rb) = {vdd} v(xpll.xpfd.fbb) = {vdd}",
        vco.ring_start("xpll.xvco"),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP / 2:g} {stop:.6e} 0 {MAX_STEP:g}",
        f"wrdata loop.txt v(ref) v(fb) v(ck) v(vctrl) v(wide) v(xpll.act) i(vdd){traced}",
        ".endc",
        ".end",
        ""])


def find_preset(folder, header, netlist, vdd, target=NRATIO * FREF, refine_steps=REFINE_STEPS):
    """The band that the search picks, the trim's gain in it, the VCTRL that gives target, and the
    coarse table."""
    coarse = vco.serpentine(vco.BANDS, [0.5, 0.7, 0.9, 1.1, 1.3])
    table = vco.sweep(folder, header, netlist, coarse, vdd, "coarse")
    band = vco.pick_band(table, target)
    curve = dict(table[band])
    kvco = vco.trim_gain(curve)

    # secant refinement of the preset, a fixed number of points
    volts = vco.voltage_for(curve, target)
    for step in range(refine_steps):
        curve |= vco.sweep(folder, header, netlist, [(band, volts)], vdd, f"refine{step}")[band]
        below = max((v for v in curve if curve[v] <= target), default=min(curve))
        above = min((v for v in curve if curve[v] > target), default=max(curve))
        if above == below:
            break
        volts = below + (target - curve[below]) * (above - below) / (curve[above] - curve[below])
    return band, volts, kvco, table


def first_feedback_edge(data, vdd, after=RESET_RELEASE):
    """First FB rising edge after the divider's reset is released."""
    edges = waveform.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasurementError("FB never rose after the reset was released")
    return float(edges[0])


def step_figures(data, vdd, settled=SETTLED_CYCLES, blocks=SUPPLY_BLOCKS):
    """Phase errors before and after the step, the lock count from the step, the power over the
    last ten REF cycles, and each block's share of it.

    The block powers must add up to the supply's within SUPPLY_SUM_TOLERANCE, because a current
    that bypasses every block source would otherwise go unseen.
    """
    time = data["time"]
    ref = waveform.crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = waveform.crossings(time, data["v(fb)"], vdd / 2, "rise")
    if ref.size < settled + 11:
        raise MeasurementError(f"only {ref.size} REF edges in the run")
    errors = waveform.phase_errors(ref, fb, 1 / FREF)
    if errors.size <= settled:
        raise MeasurementError(f"the loop slipped before the step, after {errors.size} cycles")
    before, errors = errors[:settled], errors[settled:]
    lock = waveform.lock_cycles(errors, ref.size - settled, LOCK_WINDOW, LOCK_RUN)
    power = waveform.average_power(time, -data["i(vdd)"], vdd, ref[-11], ref[-1])

    # power by block
    shares = {}
    for block in blocks:
        name = f"i(vsup_{block})"
        if name not in data:
            raise MeasurementError(f"the run holds no supply current of {block} ({name})")
        shares[block] = waveform.average_power(time, data[name], vdd, ref[-11], ref[-1])
    total = sum(shares.values())
    if blocks and not abs(total - power) <= SUPPLY_SUM_TOLERANCE * abs(power):
        raise MeasurementError(f"the blocks draw {total * 1e3:.4f} mW together, "
                               f"not the supply's {power * 1e3:.4f} mW")
    return before, errors, lock, power, shares


def act_pulse(rises, falls, start, stop):
    """Width of the one ACT pulse that rises between start and stop."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size != 1:
        raise MeasurementError(f"{inside.size} ACT pulses rise between {start:g} and {stop:g} s, not one")
    after = falls[falls > inside[0]]
    if after.size == 0 or after[0] > stop:
        raise MeasurementError(f"the ACT pulse from {inside[0]:g} s does not end by {stop:g} s")
    return float(after[0] - inside[0])


def width_figures(data, vdd, settled=SETTLED_CYCLES, window=LOCK_WINDOW, consecutive=LOCK_RUN):
    """WIDE against the cycles that the lock count judges as locked, and the ACT pulses there.

    The locked cycles run from the first cycle of the run that the lock count ends on to the end of
    the run, each within the window. The width check's verdict on a cycle's pulse is read at the
    next REF edge, as the control logic's synchroniser samples it, so the last REF edge of the run
    judges nothing. WIDE after the step's first cycle, which is far wider than the check's
    threshold, is returned beside them to show that the check is awake.
    """
    time = data["time"]
    for name in ("v(wide)", "v(xpll.act)"):
        if name not in data:
            raise MeasurementError(f"the run holds no {name}")
    ref = waveform.crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = waveform.crossings(time, data["v(fb)"], vdd / 2, "rise")
    errors = waveform.phase_errors(ref, fb, 1 / FREF)[settled:]
    if errors.size < 2:
        raise MeasurementError(f"only {errors.size} phase errors after the step")
    lock = waveform.lock_cycles(errors, ref.size - settled, window, consecutive)
    if lock > errors.size:
        raise MeasurementError("the loop never locked, so no cycle is judged")

    rises = waveform.crossings(time, data["v(xpll.act)"], vdd / 2, "rise")
    falls = waveform.crossings(time, data["v(xpll.act)"], vdd / 2, "fall")
    wide = waveform._checked(time, data["v(wide)"])[1]
    judged, high, widest = 0, 0, 0.0
    for cycle in range(lock - consecutive, errors.size):
        edge = settled + cycle
        if abs(errors[cycle]) > window or edge + 1 >= ref.size:
            continue
        start = min(ref[edge], ref[edge] + errors[cycle])
        widest = max(widest, act_pulse(rises, falls, start - 0.25 / FREF, start + 0.25 / FREF))
        judged += 1
        high += int(np.interp(ref[edge + 1], time, wide) > vdd / 2)
    if judged == 0:
        raise MeasurementError("no locked cycle is followed by a REF edge")
    after_step = bool(np.interp(ref[settled + 1], time, wide) > vdd / 2)
    return {"judged": judged, "wide": high, "act_widest": widest, "wide_at_step": after_step}
