# ------------------------------------------------------------------------------
# pump.py    static phase error and reference spur of the pump
# ------------------------------------------------------------------------------
import re

import numpy as np

from . import blocks, loop, spice, vco, waveform
from .loop import FREF
from .waveform import MeasurementError

PERIOD = 1 / FREF
RATIOS = (16, 20)

# band search and trim
# The search only ranks bands, so it runs at twice the sweep's usual step.
SEARCH_VOLTS   = vco.VCTRL_MID
TRIM_VOLTS     = (0.7, 1.1)
SLOPE_SPAN     = 0.1
SEARCH_STEP    = 20e-12

# static phase error: VCTRL held, FB moved against REF cycle by cycle
# The second cycle at an offset repeats the first within 0.9 ps at tt, ss and ff,
# and a third moves the crossing by less than 0.2 ps, so two cycles are run.
HOLD_VOLTS     = (0.5, 0.9, 1.3)
OFFSETS        = (-100e-12, 0.0, 100e-12)
CYCLES_EACH    = 2
WARM_CYCLES    = 1
FIRST_EDGE     = 5e-9
# The step is left to the truncation error, because a fixed step fine enough for the pulses
# spends a thousand points on each idle cycle. The tight reltol holds the charge of one cycle
# within 0.5 ps of the next at ss.
SPE_MAX_STEP   = 100e-12
SPE_OPTIONS    = "trtol=1 reltol=1e-4"
REPEAT_TIME    = 2e-12
SLOPE_RATIO    = 2.0

# spur: VCTRL free at the offset of zero net charge
SPUR_START     = 40e-9
# The stopped ring's node repeats from the sixth cycle at tt and ff_hot and the
# seventh at ss, so nine cycles leave one to spare at ss.
SPUR_CYCLES    = 9
SPUR_MAX_STEP  = 10e-12
DRIFT_PROBE    = 10e-12
DRIFT_REACH    = 3
DRIFT_REPEAT   = 2e-6
RIPPLE_REPEAT  = 0.05
RIPPLE_FLOOR   = 2e-6

MISMATCH = re.compile(r"(?im)^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def cycle_charges(time, current, edges, period=PERIOD):
    """Charge of current over one period centred on each edge."""
    time, current = waveform._checked(time, current)
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise MeasurementError("no edges to take charges at")
    charges = []
    for edge in edges:
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"the cycle around {edge:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def zero_crossing(offsets, charges, ratio=SLOPE_RATIO):
    """Offset at which the net charge per cycle crosses zero, and the slope there.

    On each side of zero offset one output outlasts the other, so the charge follows the source's
    current as FB lags and the sink's as FB leads. The curve is two lines that meet at zero offset,
    and the crossing is interpolated on the segment that holds it, or extrapolated along the outer
    segment on its side. Every segment must rise (a falling one means swapped UP and DN), and no two
    segments may differ in slope by more than `ratio`.
    """
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    if offsets.shape != charges.shape or offsets.ndim != 1:
        raise MeasurementError("each offset needs one charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an offset or a charge is not finite")
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("the crossing needs two or more offsets in rising order")
    slopes = np.diff(charges) / np.diff(offsets)
    if not np.all(slopes > 0):
        raise MeasurementError(f"the net charge falls as FB lags ({slopes.min():.3g} C/s): check UP and DN")
    if slopes.max() > ratio * slopes.min():
        raise MeasurementError(f"the segments' slopes run from {slopes.min():.3g} to {slopes.max():.3g} C/s, "
                               f"more than {ratio:g} to 1")
    segment = int(np.clip(np.searchsorted(charges, 0.0) - 1, 0, slopes.size - 1))
    slope = slopes[segment]
    return float(offsets[segment] - charges[segment] / slope), float(slope)


def last_of_each(charges, each=CYCLES_EACH):
    """Mean charge of the last two cycles at each offset, and the change between them."""
    charges = np.asarray(charges, float)
    if each < 2 or charges.size == 0 or charges.size % each:
        raise MeasurementError(f"{charges.size} cycles do not make groups of {each}")
    groups = charges.reshape(-1, each)
    return groups[:, -2:].mean(axis=1), groups[:, -1] - groups[:, -2]


def settled_charge(changes, slope, tolerance=REPEAT_TIME):
    """Largest change of charge from one cycle to the next at one offset, as time at the slope."""
    worst = float(np.max(np.abs(changes))) / slope
    if worst > tolerance:
        raise MeasurementError(f"the charge at one offset still changes by {worst * 1e12:.2f} ps from one cycle "
                               f"to the next, more than {tolerance * 1e12:.2f} ps")
    return worst


def cycle_fundamentals(time, value, start, period=PERIOD, cycles=None):
    """Mean and complex amplitude at 1/period of each whole cycle from start.

    The amplitude is that of a cosine, so a ripple a*cos(wt) gives |a|.
    """
    time, value = waveform._checked(time, value)
    if not period > 0:
        raise MeasurementError("the period must be positive")
    if cycles is None:
        cycles = int(np.floor((time[-1] - start) / period + 1e-9))
    if cycles < 1 or start < time[0] or start + cycles * period > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"{cycles} cycles from {start:g} s do not fit in the run to {time[-1]:g} s")
    means, phasors = [], []
    for index in range(cycles):
        begin = start + index * period
        grid = np.concatenate(([begin], time[(time > begin) & (time < begin + period)], [begin + period]))
        sample = np.interp(grid, time, value)
        turn = np.exp(-2j * np.pi * (grid - begin) / period)
        means.append(np.trapezoid(sample, grid) / period)
        phasors.append(2 * np.trapezoid(sample * turn, grid) / period)
    return np.array(means), np.array(phasors)


def settled_ripple(means, phasors, drift_repeat=DRIFT_REPEAT, repeat=RIPPLE_REPEAT, floor=RIPPLE_FLOOR):
    """Fundamental of the last cycle and the drift per cycle, once the node repeats from one cycle
    to the next.

    A drift of d per cycle adds j*d/pi to a cycle's fundamental, which is taken out. A cycle
    repeats the one before when their drifts differ by at most drift_repeat and their corrected
    fundamentals by at most repeat of it plus floor, and the last cycle must. Returns (complex
    fundamental, drift per cycle, the first cycle, counted from 1, from which every cycle repeats
    the one before). The third cycle is the first that can be judged.
    """
    means = np.asarray(means, float)
    phasors = np.asarray(phasors, complex)
    if means.size < 3 or means.shape != phasors.shape:
        raise MeasurementError("the ripple needs three or more cycles of means and fundamentals")
    if not (np.all(np.isfinite(means)) and np.all(np.isfinite(phasors))):
        raise MeasurementError("a cycle's mean or fundamental is not finite")
    drifts = np.diff(means)
    corrected = phasors[1:] - 1j * drifts / np.pi
    steady = [abs(drifts[index] - drifts[index - 1]) <= drift_repeat
              and abs(corrected[index] - corrected[index - 1]) <= repeat * abs(corrected[index]) + floor
              for index in range(1, corrected.size)]
    if not steady[-1]:
        raise MeasurementError(f"VCTRL still settles after {means.size} cycles: its drift changes by "
                               f"{(drifts[-1] - drifts[-2]) * 1e6:.2f} uV and its fundamental by "
                               f"{abs(corrected[-1] - corrected[-2]) * 1e6:.2f} uV in the last cycle")
    first = len(steady)
    while first > 0 and steady[first - 1]:
        first -= 1
    return complex(corrected[-1]), float(drifts[-1]), first + 3


def zero_drift(first, second):
    """Offset of no drift and the fundamental there, from two settled free runs, each given as
    (offset, drift per cycle, complex fundamental). The node must drift up as FB lags further,
    and the offset found may lie at most DRIFT_REACH probe steps beyond the two.
    """
    (offset_a, drift_a, phasor_a), (offset_b, drift_b, phasor_b) = first, second
    step = offset_b - offset_a
    if step == 0:
        raise MeasurementError("the two free runs have the same offset")
    slope = (drift_b - drift_a) / step
    if not slope > 0:
        raise MeasurementError(f"VCTRL drifts {slope * 1e-6:.3g} uV/ps less as FB lags: check UP and DN")
    offset = offset_a - drift_a / slope
    share = (offset - offset_a) / step
    if abs(share - 0.5) > DRIFT_REACH + 0.5:
        raise MeasurementError(f"no drift lies {share:.1f} probe steps from the first run, beyond the "
                               f"{DRIFT_REACH} allowed")
    return float(offset), phasor_a + (phasor_b - phasor_a) * share


def spur_dbc(kvco_hz_per_volt, amplitude, fref=FREF):
    """Reference sideband of narrowband FM: 20*log10(Kvco*V/(2*fref))."""
    if not kvco_hz_per_volt > 0:
        raise MeasurementError(f"the oscillator gain must be positive, not {kvco_hz_per_volt:g} Hz/V")
    if not amplitude > 0:
        raise MeasurementError(f"the ripple amplitude must be positive, not {amplitude:g} V")
    return float(20 * np.log10(kvco_hz_per_volt * amplitude / (2 * fref)))


def mismatch_on(header_text):
    """Whether the corner header switches the kit's device mismatch on."""
    found = MISMATCH.findall(header_text)
    if len(found) != 1:
        raise MeasurementError(f"the header sets MC_MM_SWITCH {len(found)} times, not once")
    try:
        return float(found[0]) != 0
    except ValueError:
        raise MeasurementError(f"the header sets MC_MM_SWITCH to {found[0]!r}") from None


# ------------------------------------------------------------------------------
# Band search and trim on the ring
# ------------------------------------------------------------------------------
def nearest_band(readings, target):
    """The band whose frequency at the search voltage is nearest target; the faster on a tie."""
    if not readings:
        raise MeasurementError("no band was measured")
    return min(sorted(readings), key=lambda band: abs(readings[band] - target))


def trim(folder, header, netlist, vdd, ratios=RATIOS):
    """{N: {band, kvco, code, clamped, curve}} as the band search and the trim would set them.

    Every band is measured at the search voltage, then each picked band at the two trim
    voltages. The secant gain sets the code as the trim logic does.
    """
    search = vco.sweep(folder, header, netlist, [(band, SEARCH_VOLTS) for band in vco.BANDS], vdd, "search",
                       max_step=SEARCH_STEP)
    readings = {band: curve[SEARCH_VOLTS] for band, curve in search.items()}
    picked = {ratio: nearest_band(readings, ratio * FREF) for ratio in ratios}
    points = vco.serpentine(sorted(set(picked.values())), list(TRIM_VOLTS))
    trimmed = vco.sweep(folder, header, netlist, points, vdd, "trim")
    result = {}
    for ratio, band in picked.items():
        curve = dict(trimmed[band]) | {SEARCH_VOLTS: readings[band]}
        kvco = vco.trim_gain(curve, *TRIM_VOLTS)
        code, clamped = loop.pump_code(kvco, ratio)
        result[ratio] = {"band": band, "kvco": kvco, "code": code, "clamped": clamped, "curve": curve}
    return result


def lock_estimate(curve, target):
    """VCTRL that gives target on a band's few points, extrapolated from the nearest two."""
    volts = np.array(sorted(curve))
    hz = np.array([curve[v] for v in volts])
    if volts.size < 2 or np.any(np.diff(hz) <= 0):
        raise MeasurementError("the band's frequency does not rise with VCTRL")
    index = int(np.clip(np.searchsorted(hz, target), 1, volts.size - 1))
    low, high = index - 1, index
    return float(volts[low] + (target - hz[low]) * (volts[high] - volts[low]) / (hz[high] - hz[low]))


def local_gain(folder, header, netlist, vdd, settings, span=SLOPE_SPAN):
    """Lock voltage and local gain of each ratio's band, from two points span apart around it."""
    estimates = {ratio: lock_estimate(setting["curve"], ratio * FREF) for ratio, setting in settings.items()}
    points = []
    for ratio, volts in estimates.items():
        band = settings[ratio]["band"]
        points += [(band, round(volts - span / 2, 4)), (band, round(volts + span / 2, 4))]
    table = vco.sweep(folder, header, netlist, points, vdd, "slope")
    result = {}
    for ratio, volts in estimates.items():
        band = settings[ratio]["band"]
        low, high = round(volts - span / 2, 4), round(volts + span / 2, 4)
        f_low, f_high = table[band][low], table[band][high]
        gain = (f_high - f_low) / (high - low)
        if not gain > 0:
            raise MeasurementError(f"band {band} does not rise between {low} and {high} V")
        result[ratio] = (low + (ratio * FREF - f_low) / gain, gain)
    return result


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def top_wires(nets, top=blocks.TOP):
    """The top level's wire loads on the given nets, as capacitor lines to ground."""
    lines = []
    for line in top.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[1].lower() in nets:
            lines.append(f"{words[0].lower()} {words[1].lower()} 0 {words[3]}")
    missing = set(nets) - {line.split()[1] for line in lines}
    if missing:
        raise MeasurementError(f"the top level has no wire load on {', '.join(sorted(missing))}")
    return lines


def holds(volts):
    """Sources that hold VCTRL and VC1 through 100 ohm. Straight on the filter's capacitors, the
    trapezoidal rule rings their current from step to step for the whole cycle."""
    return [f"vhold vctrl_hold 0 dc {volts}", "rhold vctrl_hold vctrl 100",
            f"vhold1 vc1_hold 0 dc {volts}", "rhold1 vc1_hold vc1 100"]


def edge_times(offsets=OFFSETS, first=FIRST_EDGE, warm=WARM_CYCLES, each=CYCLES_EACH):
    """REF and FB rising edges: warm cycles in phase, then `each` cycles at each offset."""
    shifts = np.concatenate((np.zeros(warm), np.repeat(np.asarray(offsets, float), each)))
    ref = first + np.arange(shifts.size) * PERIOD
    return ref, ref + shifts


def offset_line(time, current, ref, offsets=OFFSETS):
    """Offset of zero net charge, slope and settling from a run of edge_times' cycles."""
    charges, changes = last_of_each(cycle_charges(time, current, ref[WARM_CYCLES:]))
    offset, slope = zero_crossing(offsets, charges)
    return {"offset": offset, "slope": slope, "charges": charges, "repeat": settled_charge(changes, slope)}


def spe_deck(header, netlist, vdd, conditions, offsets=OFFSETS):
    """Bias, detector, pump and filter with VCTRL and VC1 held, one run per (code, volts).

    REF and FB come through 1 kohm with 50 ps ramps, and FB moves against REF cycle by cycle.
    The detector's state nodes are set idle for the operating point.
    """
    ref, fb = edge_times(offsets)
    stop = ref[-1] + PERIOD / 2 + 1e-9
    lines = blocks._header("caylock pump charge against FB offset", header, netlist, vdd)
    lines += blocks._sources({"en": 1} | blocks._code_levels("icp", conditions[0][0], 4), vdd)
    lines += [spice.driven("ref", blocks.clock_source(ref, vdd, width=PERIOD / 2)),
              spice.driven("fb", blocks.clock_source(fb, vdd, width=PERIOD / 2)),
              *holds(conditions[0][1]),
              "xbias vdd 0 en nbias pbias npump bias",
              "xpfd vdd 0 ref fb up upb dn dnb act pfd",
              "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp",
              "xlpf vctrl vc1 0 lpf",
              *top_wires({"nbias", "pbias", "npump", "up", "upb", "dn", "dnb", "fb"}),
              f".ic v(xpfd.rb) = {vdd} v(xpfd.fbb) = {vdd}",
              f".options {SPE_OPTIONS}"]
    commands = []
    for index, (code, volts) in enumerate(conditions):
        commands += [f"alter v{name} dc={level * vdd}" for name, level in blocks._code_levels("icp", code, 4).items()]
        commands += [f"alter vhold dc={volts}", f"alter vhold1 dc={volts}",
                     f"tran {SPE_MAX_STEP / 4:g} {stop:.6e} 0 {SPE_MAX_STEP:g}",
                     f"wrdata spe_{index}.txt i(vhold) i(vhold1)"]
    return "\n".join(lines + blocks._control(*commands))


def shared_runs(conditions):
    """The distinct conditions in their first order, and where each condition lies among them."""
    distinct = list(dict.fromkeys(conditions))
    if not distinct:
        raise MeasurementError("no condition to run")
    return distinct, [distinct.index(condition) for condition in conditions]


def static_phase_errors(folder, header, netlist, vdd, conditions, name="spe", offsets=OFFSETS):
    """Signed offset of zero net charge (FB lagging positive) for each (code, volts).

    Two ratios trimmed to one code hold the same deck at each voltage, so they share its run.
    """
    distinct, where = shared_runs(conditions)
    spice.run(spe_deck(header, netlist, vdd, distinct, offsets), folder, name)
    results = read_offsets(folder, len(distinct), offsets)
    return [results[index] for index in where]


def read_offsets(folder, count, offsets=OFFSETS, stem="spe"):
    """offset_line of each of the spe deck's tables."""
    ref, _ = edge_times(offsets)
    results = []
    for index in range(count):
        data = spice.read_table(folder / f"{stem}_{index}.txt")
        for column in ("i(vhold)", "i(vhold1)"):
            if column not in data:
                raise MeasurementError(f"{stem}_{index}.txt has no column {column}")
        # both holds sink what the pump and every leak put on the filter
        results.append(offset_line(data["time"], data["i(vhold)"] + data["i(vhold1)"], ref, offsets))
    return results


def spur_deck(header, netlist, vdd, band, code, volts, offset, held, data):
    """The filter's nodes with every block on them: bias, vforce off, detector, pump, filter and
    the ring with its loads, written to the table data.

    Held, VCTRL and VC1 sit on sources. Free, they start at volts. The ring is stopped in both,
    because its input draws no DC current. Running free against a REF it is not locked to, its
    phase at the pump pulse moves from cycle to cycle, and at ff a cycle's drift then moved by 3 uV,
    more than the settling check allows.
    """
    if held:
        ref, fb = edge_times()
    else:
        ref = SPUR_START + np.arange(SPUR_CYCLES) * PERIOD
        fb = ref + offset
    stop = ref[-1] + PERIOD / 2 + 1e-9
    levels = {"en": 1, "force": 0} | blocks._code_levels("fsel", 0, 3) | blocks._code_levels("band", band, 3)
    levels |= blocks._code_levels("icp", code, 4)
    lines = blocks._header("caylock pump ripple on the loaded filter", header, netlist, vdd)
    lines += blocks._sources(levels, vdd)
    lines += [spice.driven("ref", blocks.clock_source(ref, vdd, width=PERIOD / 2)),
              spice.driven("fb", blocks.clock_source(fb, vdd, width=PERIOD / 2)),
              spice.driven("vco_en", "0"),
              "xbias vdd 0 en nbias pbias npump bias",
              "xvforce vdd 0 force fsel0 fsel1 fsel2 nbias vctrl vc1 vforce",
              "xpfd vdd 0 ref fb up upb dn dnb act pfd",
              "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp",
              "xlpf vctrl vc1 0 lpf",
              "xvco vdd 0 vco_en vctrl band0 band1 band2 nbias pbias ck vco",
              "xpresc vdd 0 ck 0 po presc45",
              "xbuf vdd 0 ck pad buf",
              "cpo po 0 10f",
              "cpad pad 0 0.5p",
              *top_wires({"nbias", "pbias", "npump", "vctrl", "vc1", "up", "upb", "dn", "dnb", "ck", "fb"}),
              f".ic v(xpfd.rb) = {vdd} v(xpfd.fbb) = {vdd}"]
    if held:
        lines += [*holds(volts), f".options {SPE_OPTIONS}"]
        commands = [f"tran {SPE_MAX_STEP / 4:g} {stop:.6e} 0 {SPE_MAX_STEP:g}",
                    f"wrdata {data} i(vhold) i(vhold1)"]
    else:
        lines.append(f".ic v(vctrl) = {volts:.6f} v(vc1) = {volts:.6f} v(xcp.dum) = {volts:.6f}")
        commands = [f"tran {SPUR_MAX_STEP / 2:g} {stop:.6e} 0 {SPUR_MAX_STEP:g}",
                    f"wrdata {data} v(vctrl)"]
    return "\n".join(lines + blocks._control(*commands)), ref


def spur(folder, header, netlist, vdd, band, code, volts, gain, tag):
    """Offset of zero net charge with every leak on the filter, then the settled ripple there and
    the spur that it gives with the ring's local gain.

    The held run's offset leaves the free node drifting by up to 14 uV a cycle at ff_hot, so two
    free runs DRIFT_PROBE apart, side by side, give the offset of no drift and the fundamental
    there. Every table is named by tag, so that spurs of two tags can run side by side.
    """
    deck, ref = spur_deck(header, netlist, vdd, band, code, volts, 0.0, True, f"held_{tag}_0.txt")
    spice.run(deck, folder, f"spur_held_{tag}")
    held = read_offsets(folder, 1, stem=f"held_{tag}")[0]["offset"]

    def free(index, offset):
        data = f"spur_free_{tag}_{index}.txt"
        deck, ref = spur_deck(header, netlist, vdd, band, code, volts, offset, False, data)
        spice.run(deck, folder, f"spur_free_{tag}_{index}")
        table = spice.read_table(folder / data)
        if "v(vctrl)" not in table:
            raise MeasurementError(f"{data} has no column v(vctrl)")
        # cycles run from half a period before each REF edge, so a pump pulse sits mid-cycle
        means, phasors = cycle_fundamentals(table["time"], table["v(vctrl)"], ref[0] - PERIOD / 2, PERIOD,
                                            SPUR_CYCLES)
        phasor, drift, settled = settled_ripple(means, phasors)
        return {"offset": offset, "drift": drift, "phasor": phasor, "settled": settled}

    runs = spice.side_by_side(lambda: free(0, held), lambda: free(1, held + DRIFT_PROBE))
    offset, phasor = zero_drift(*[(run["offset"], run["drift"], run["phasor"]) for run in runs])
    amplitude = abs(phasor)
    return {"held": held, "offset": offset, "amplitude": amplitude, "drift": runs[0]["drift"],
            "settled": max(run["settled"] for run in runs), "dbc": spur_dbc(gain, amplitude)}
