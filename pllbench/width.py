# ------------------------------------------------------------------------------
# width.py    width check thresholds on the detector's pulses
# ------------------------------------------------------------------------------
import numpy as np

from . import blocks, spice
from .waveform import MeasurementError

# offsets are FB against REF, positive when REF leads
COARSE      = np.round(np.arange(1, 21) * 100e-12, 15)
FINE_STEP   = 10e-12
WIDE_OFFSET = 2.0e-9

# EN is low over the first cycles, then every pulse is judged. The check settles within 4 ns of
# a pulse at ss, so a 10 ns cycle serves and halves the run against 50 MHz.
CYCLE      = 10e-9
EN_CYCLES  = 2
EDGE_AT    = 3e-9
READ_AT    = 9.5e-9
MAX_STEP   = 20e-12
HIGH, LOW  = 0.8, 0.2
WIRE_LOAD  = 3e-15
WIDE_LOAD  = 5e-15

# narrow and wide pulses of both signs in turn, each judged against the one before
TOGGLES = [0.0, WIDE_OFFSET, 0.0, -WIDE_OFFSET, 0.0, WIDE_OFFSET, -WIDE_OFFSET, 0.0]

# ACT pulses from a source, each 100 ps one after a wide one, which it must clear
NARROW = 100e-12
PULSES = [WIDE_OFFSET, NARROW, WIDE_OFFSET, NARROW]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def edges(offsets, first=EN_CYCLES):
    """Cycle starts and REF and FB rise times of one cycle per offset, from cycle `first`."""
    starts = (first + np.arange(len(offsets))) * CYCLE
    ref = starts + EDGE_AT
    return starts, ref, ref + np.asarray(offsets, float)


def deck(header, netlist, vdd, offsets, data):
    """Bias, detector, pump and width check, REF and FB through 1 kohm with real edges.

    The check's EN has a source of its own, so the bias and pump are settled from the start. The
    EN cycles run with FB in step with REF, so WIDE must read 1 there from EN alone.
    """
    starts, ref, fb = edges([0.0] * EN_CYCLES + list(offsets), first=0)
    stop = starts[-1] + CYCLE
    lines = blocks._header("caylock width check", header, netlist, vdd)
    lines += blocks._sources({"en": 1} | blocks._code_levels("icp", 8, 4), vdd)
    lines += [spice.driven("check_en", blocks.staircase([(0.0, 0.0), (EN_CYCLES * CYCLE, vdd)], edge=blocks.EDGE)),
              spice.driven("ref", blocks.clock_source(ref, vdd, width=CYCLE / 2)),
              spice.driven("fb", blocks.clock_source(fb, vdd, width=CYCLE / 2)),
              "vctrl vctrl_src 0 0.9", "rctrl vctrl_src vctrl 100",
              "xbias vdd 0 en nbias pbias npump bias",
              "xpfd vdd 0 ref fb up upb dn dnb act pfd",
              "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp",
              "xpwchk vdd 0 check_en act wide pwchk",
              *[f"cw_{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb")],
              f"cw_act act 0 {WIRE_LOAD:g}", f"cw_wide wide 0 {WIDE_LOAD:g}",
              f".ic v(xpfd.rb) = {vdd} v(xpfd.fbb) = {vdd}"]
    commands = [f"tran {MAX_STEP / 2:g} {stop:.6e} 0 {MAX_STEP:g}", f"wrdata {data} v(up) v(dn) v(act) v(wide)"]
    return "\n".join(lines + blocks._control(*commands))


def pulse_deck(header, netlist, vdd, widths, data):
    """pwchk alone, ACT from a source through 1 kohm with 50 ps edges, one pulse of each width a
    cycle after the EN cycles."""
    starts, rises, _ = edges(widths)
    stop = starts[-1] + CYCLE
    changes = [(0.0, 0.0)]
    for rise, length in zip(rises, widths):
        changes += [(rise - blocks.EDGE / 2, vdd), (rise + length - blocks.EDGE / 2, 0.0)]
    lines = blocks._header("caylock width check, narrow pulses", header, netlist, vdd)
    lines += [spice.driven("check_en", blocks.staircase([(0.0, 0.0), (EN_CYCLES * CYCLE, vdd)], edge=blocks.EDGE)),
              spice.driven("act", blocks.staircase(changes, edge=blocks.EDGE)),
              "xpwchk vdd 0 check_en act wide pwchk",
              f"cw_act act 0 {WIRE_LOAD:g}", f"cw_wide wide 0 {WIDE_LOAD:g}"]
    commands = [f"tran {MAX_STEP / 2:g} {stop:.6e} 0 {MAX_STEP:g}", f"wrdata {data} v(act) v(wide)"]
    return "\n".join(lines + blocks._control(*commands))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def levels(time, wide, vdd, reads):
    """WIDE as 0 or 1 at each of reads; a level between LOW and HIGH of vdd fails."""
    values = np.interp(reads, time, wide)
    if np.any(np.asarray(reads) > time[-1]):
        raise MeasurementError(f"the run ends at {time[-1]:g} s, before the last read")
    middle = (values > LOW * vdd) & (values < HIGH * vdd)
    if np.any(middle):
        raise MeasurementError(f"WIDE reads {values[middle][0]:.3f} V at {np.asarray(reads)[middle][0]:g} s")
    return (values >= HIGH * vdd).astype(int)


def cycles(data, offsets, vdd):
    """WIDE after each cycle and the width of each cycle's ACT pulse, and WIDE at the end of the
    EN cycles."""
    for column in ("time", "v(up)", "v(dn)", "v(act)", "v(wide)"):
        if column not in data:
            raise MeasurementError(f"the width table has no column {column}")
    time = data["time"]
    starts, ref, fb = edges(offsets)
    wide = levels(time, data["v(wide)"], vdd, np.append(starts + READ_AT, EN_CYCLES * CYCLE - 1e-9))
    act = blocks.pulse_widths(time, data["v(act)"], vdd / 2, np.minimum(ref, fb) - 1e-9)
    return {"wide": wide[:-1], "act": act, "enabled_wide": int(wide[-1]),
            "up": blocks.pulse_widths(time, data["v(up)"], vdd / 2, np.minimum(ref, fb) - 1e-9),
            "dn": blocks.pulse_widths(time, data["v(dn)"], vdd / 2, np.minimum(ref, fb) - 1e-9)}


def bracket(offsets, wide):
    """(last offset read 0, first read 1) of one sign's sweep in rising size.

    The sweep must read 0 and then 1, with one change between.
    """
    sizes = np.abs(np.asarray(offsets, float))
    wide = np.asarray(wide, int)
    if sizes.size < 2 or sizes.size != wide.size or np.any(np.diff(sizes) <= 0):
        raise MeasurementError("a sweep needs two or more offsets of rising size, one reading each")
    if wide[0] != 0 or wide[-1] != 1:
        raise MeasurementError(f"WIDE reads {wide[0]} to {wide[-1]} over {sizes[0] * 1e9:.3f} to {sizes[-1] * 1e9:.3f} ns, "
                               "which does not bracket the threshold")
    changes = np.flatnonzero(np.diff(wide))
    if changes.size != 1:
        raise MeasurementError(f"WIDE changes {changes.size} times over one sweep")
    return sizes[changes[0]], sizes[changes[0] + 1]


def fine(low, high, step=FINE_STEP):
    """Offsets from low to high in steps of step, both ends included."""
    count = int(round((high - low) / step))
    if count < 1 or not np.isclose(low + count * step, high, atol=step * 1e-3):
        raise MeasurementError(f"{low:g} to {high:g} s is not a whole number of {step:g} s steps")
    return low + step * np.arange(count + 1)


def toggles(offsets, wide):
    """(narrow_after_wide, wide_after_narrow): every narrow pulse after a wide one reads 0, and
    every wide pulse after a narrow one reads 1. Both patterns must occur."""
    narrow_after_wide, wide_after_narrow = [], []
    for before, offset, read in zip(offsets[:-1], offsets[1:], wide[1:]):
        if before != 0 and offset == 0:
            narrow_after_wide.append(read == 0)
        elif before == 0 and offset != 0:
            wide_after_narrow.append(read == 1)
    if not narrow_after_wide or not wide_after_narrow:
        raise MeasurementError("the toggle cycles hold no narrow pulse after a wide one, or no wide after a narrow one")
    return all(narrow_after_wide), all(wide_after_narrow)


def narrow_errors(widths, wide):
    """Narrow pulses after a wide one that left WIDE high, or that followed a wide one that left
    it low."""
    errors = 0
    for index in range(1, len(widths)):
        if widths[index] == NARROW and widths[index - 1] != NARROW:
            errors += int(wide[index] != 0 or wide[index - 1] != 1)
    if not any(width == NARROW for width in widths[1:]):
        raise MeasurementError("no narrow pulse follows a wide one")
    return errors


def threshold(offsets, wide, act):
    """Midpoint of the change in offset, and the ACT width there, of one sign's sweep."""
    low, high = bracket(offsets, wide)
    sizes = np.abs(np.asarray(offsets, float))
    middle = (low + high) / 2
    return middle, float(np.interp(middle, sizes, act))


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def _run(folder, header, netlist, vdd, offsets, name):
    data = f"{name}.txt"
    spice.run(deck(header, netlist, vdd, offsets, data), folder, name)
    return cycles(spice.read_table(folder / data), offsets, vdd)


def _pulses(folder, header, netlist, vdd):
    return _source_run(folder, header, netlist, vdd, PULSES, "width_pulse")[0]


def source_cycles(data, widths, vdd):
    """WIDE after each ACT pulse of a source run and the width of each pulse at ACT."""
    for column in ("time", "v(act)", "v(wide)"):
        if column not in data:
            raise MeasurementError(f"the pulse table has no column {column}")
    time = data["time"]
    starts, rises, _ = edges(widths)
    wide = levels(time, data["v(wide)"], vdd, starts + READ_AT)
    return wide, blocks.pulse_widths(time, data["v(act)"], vdd / 2, rises - 1e-9)


def _source_run(folder, header, netlist, vdd, widths, name):
    data = f"{name}.txt"
    spice.run(pulse_deck(header, netlist, vdd, widths, data), folder, name)
    return source_cycles(spice.read_table(folder / data), widths, vdd)


def act_threshold(folder, header, netlist, vdd):
    """ACT width at which WIDE sets, with ACT from a source into pwchk alone.

    A run of pulses from 0.1 to 2 ns in steps of 100 ps brackets the change, and a run in steps
    of 10 ps across it gives the ACT width at the midpoint. This is the figure that the model's
    detector reads; the pwchk bench measures the check on the detector's own pulses.
    """
    wide, _ = _source_run(folder, header, netlist, vdd, COARSE, "width_source_coarse")
    widths = fine(*bracket(COARSE, wide))
    wide, act = _source_run(folder, header, netlist, vdd, widths, "width_source_fine")
    return threshold(widths, wide, act)[1]


def measure(folder, header, netlist, vdd):
    """Thresholds of the width check on pfd's pulses, the ACT width at the change and the toggles.

    A coarse run holds the toggle cycles and a sweep of each sign in steps of 100 ps, and a fine
    run steps 10 ps across each sign's change. A third run drives ACT from a source, where each
    100 ps pulse must clear the WIDE of the wide pulse before it.
    """
    coarse_offsets = [*TOGGLES, *COARSE, *(-COARSE)]
    first = _run(folder, header, netlist, vdd, coarse_offsets, "width_coarse")
    count = len(TOGGLES)
    narrow_after_wide, wide_after_narrow = toggles(TOGGLES, first["wide"][:count])
    zero = [index for index, offset in enumerate(TOGGLES) if offset == 0]
    reset = float(np.mean(np.concatenate([first["up"][zero], first["dn"][zero]])))

    sweeps = {}
    for sign, part in ((1, slice(count, count + COARSE.size)), (-1, slice(count + COARSE.size, None))):
        sweeps[sign] = fine(*bracket(sign * COARSE, first["wide"][part]))
    fine_offsets = [*sweeps[1], *(-sweeps[-1])]
    second = _run(folder, header, netlist, vdd, fine_offsets, "width_fine")

    narrow = narrow_errors(PULSES, _pulses(folder, header, netlist, vdd))

    found = {}
    for sign, part, name in ((1, slice(0, sweeps[1].size), "ref_lead"), (-1, slice(sweeps[1].size, None), "fb_lead")):
        found[name] = threshold(sign * sweeps[sign], second["wide"][part], second["act"][part])
    return {"ref_lead_s": found["ref_lead"][0], "fb_lead_s": found["fb_lead"][0],
            "act_threshold_s": (found["ref_lead"][1] + found["fb_lead"][1]) / 2,
            "act_ref_lead_s": found["ref_lead"][1], "act_fb_lead_s": found["fb_lead"][1],
            "reset_delay_s": reset, "narrow_after_wide": narrow_after_wide,
            "wide_after_narrow": wide_after_narrow,
            "enabled_wide": bool(first["enabled_wide"] and second["enabled_wide"]), "narrow_errors": narrow}


def figures(found):
    """The bench's figures from measure's dict, in ns and ps, with the count of failed toggle checks."""
    leads = (found["ref_lead_s"], found["fb_lead_s"])
    return {"ref_lead_ns": 1e9 * found["ref_lead_s"], "fb_lead_ns": 1e9 * found["fb_lead_s"],
            "lead_min_ns": 1e9 * min(leads), "lead_max_ns": 1e9 * max(leads),
            "act_threshold_ns": 1e9 * found["act_threshold_s"],
            "act_ref_lead_ns": 1e9 * found["act_ref_lead_s"], "act_fb_lead_ns": 1e9 * found["act_fb_lead_s"],
            "reset_delay_ps": 1e12 * found["reset_delay_s"],
            "toggle_errors": sum(not found[name] for name in ("narrow_after_wide", "wide_after_narrow")),
            "enable_errors": 0 if found["enabled_wide"] else 1, "narrow_errors": found["narrow_errors"]}
