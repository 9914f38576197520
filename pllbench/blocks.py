# ------------------------------------------------------------------------------
# blocks.py    block measurements for the loop model's parameters
# ------------------------------------------------------------------------------
import numpy as np

from . import spice, vco, waveform
from .loop import ROOT
from .waveform import MeasurementError

TOP = ROOT / "circuits" / "caylock.spice"

# pump and filter
CODES            = range(16)
PUMP_VOLTS       = np.round(np.arange(0.4, 1.401, 0.1), 3)
FILTER_BIAS      = 0.9
FILTER_FREQS     = (1e5, 1e6)
FIT_TOLERANCE    = 0.02
LOADED_TOLERANCE = 0.05

# detector: both at once, REF first, FB first
RESET_CASES = ((10e-9, 10e-9), (30e-9, 31e-9), (51e-9, 50e-9))
RESET_STOP  = 70e-9
EDGE        = 50e-12

# force: from 0.3 V to the 1.3 V tap, the 0.5 V tap, the 0.9 V tap, then release
FORCE_START       = 0.3
FORCE_PHASES      = ((4, 20e-9), (0, 1.52e-6), (2, 3.02e-6))
FORCE_RELEASE     = 3.82e-6
FORCE_STOP        = 3.92e-6
FORCE_SETTLE_FROM = 30e-3
FORCE_SETTLE_TO   = 2e-3

# pump wake
WAKE_RISE  = 20e-9
WAKE_STOP  = 1.5e-6
WAKE_CODES = range(1, 16)
WAKE_VCTRL = 0.9

# bias filter and release
BIAS_FREQS  = (2e4, 7e4, 2e5)
BIAS_EN     = 10e-9
BIAS_WINDOW = (40e-9, 100e-9)
BIAS_BAND   = 3
BIAS_STEP   = 1e-9

# ring control lag
LAG_STEP     = 0.1
LAG_TIMES    = (1e-9, 100e-9, 220e-9)
LAG_SPAN     = 110e-9
LAG_BEFORE   = 40e-9
LAG_MAX_STEP = 10e-12


def _sources(levels, vdd):
    return [spice.driven(name, level * vdd) for name, level in levels.items()]


def _code_levels(prefix, value, width):
    return {f"{prefix}{bit}": level for bit, level in enumerate(spice.bits(value, width))}


def _header(title, header, netlist, vdd):
    return [f"* {title}", f".include {header}", f".include {netlist}", f"vdd vdd 0 {vdd}"]


def _control(*commands):
    return [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", *commands, ".endc", ".end", ""]


def read_printed(path, names):
    """Values of `name = value` lines that ngspice's print wrote."""
    if not path.is_file():
        raise MeasurementError(f"nothing printed at {path}")
    found = dict(spice.figures(path.read_text()))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return [found[name] for name in names]


# ------------------------------------------------------------------------------
# Pump currents, UP or DN held, at each code and VCTRL
# ------------------------------------------------------------------------------
def pump_deck(header, netlist, vdd, volts=PUMP_VOLTS):
    """Bias and pump at operating points, VCTRL swept from a source behind 100 ohm."""
    steer = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    lines = _header("caylock pump currents", header, netlist, vdd)
    lines += _sources({"en": 1} | steer | _code_levels("icp", 0, 4), vdd)
    lines += ["vctrl vctrl_src 0 0.9", "rctrl vctrl_src vctrl 100",
              "xbias vdd 0 en nbias pbias npump bias",
              "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp"]
    sweep = f"dc vctrl {volts[0]:g} {volts[-1]:g} {volts[1] - volts[0]:g}"
    commands = []
    for side, held in (("up", {"up": 1, "upb": 0, "dn": 0, "dnb": 1}),
                       ("dn", {"up": 0, "upb": 1, "dn": 1, "dnb": 0})):
        commands += [f"alter v{name} dc={level * vdd}" for name, level in held.items()]
        for code in CODES:
            commands += [f"alter v{name} dc={level * vdd}" for name, level in _code_levels("icp", code, 4).items()]
            commands += [sweep, f"wrdata pump_{side}_{code:02d}.txt i(vctrl)"]
    return "\n".join(lines + _control(*commands))


def pump_table(folder, header, netlist, vdd, volts=PUMP_VOLTS):
    """{code: (volts, up_a, dn_a)}, each current drawn from VCTRL counted positive."""
    spice.run(pump_deck(header, netlist, vdd, volts), folder, "pump")
    table = {}
    for code in CODES:
        sides = []
        for side, sign in (("up", 1.0), ("dn", -1.0)):
            data = spice.read_table(folder / f"pump_{side}_{code:02d}.txt")
            sides.append((data["v-sweep"], sign * data["i(vctrl)"]))
        table[code] = pump_rows(sides[0], sides[1])
    return table


def pump_rows(up, dn):
    """Checked (volts, up_a, dn_a) from the swept up and down runs."""
    (volts_up, up_a), (volts_dn, dn_a) = up, dn
    if len(volts_up) < 3 or not np.allclose(volts_up, volts_dn):
        raise MeasurementError("the up and down sweeps need the same three or more voltages")
    if np.any(up_a < -1e-9) or np.any(dn_a < -1e-9):
        raise MeasurementError("a pump current flows the wrong way: check the UP and DN levels")
    return np.asarray(volts_up, float), np.clip(up_a, 0.0, None), np.clip(dn_a, 0.0, None)


def mean_current(table, code, volts):
    """Mean of the up and down currents of a code at volts."""
    grid, up_a, dn_a = table[code]
    return 0.5 * (np.interp(volts, grid, up_a) + np.interp(volts, grid, dn_a))


# ------------------------------------------------------------------------------
# Loop filter: R1, C1 and C2 from small-signal admittances
# ------------------------------------------------------------------------------
def filter_deck(header, netlist, vdd, freqs=FILTER_FREQS, bias=FILTER_BIAS):
    """Two lpf copies: A driven at VCTRL with VC1 held, B driven at VC1 with VCTRL held."""
    lines = _header("caylock loop filter admittances", header, netlist, vdd)
    lines += [f"vsa vctrl_a 0 dc {bias} ac 1", f"vha vc1_a 0 dc {bias}", "xa vctrl_a vc1_a 0 lpf",
              f"vhb vctrl_b 0 dc {bias}", f"vsb vc1_b 0 dc {bias} ac 1", "xb vctrl_b vc1_b 0 lpf"]
    commands = []
    for index, f in enumerate(freqs):
        commands += [f"ac lin 1 {f:g} {f:g}",
                     f"let yr_a = -real(i(vsa))", f"let yi_a = -imag(i(vsa))",
                     f"let yr_b = -real(i(vsb))", f"let yi_b = -imag(i(vsb))",
                     f"print yr_a yi_a yr_b yi_b > filter_{index}.txt"]
    return "\n".join(lines + _control(*commands))


def read_admittances(folder, freqs):
    """(frequency, Y at VCTRL, Y at VC1) for each AC point that the filter deck printed."""
    rows = []
    for index, f in enumerate(freqs):
        yr_a, yi_a, yr_b, yi_b = read_printed(folder / f"filter_{index}.txt", ("yr_a", "yi_a", "yr_b", "yi_b"))
        rows.append((f, complex(yr_a, yi_a), complex(yr_b, yi_b)))
    return rows


def fit_filter(rows, tolerance=FIT_TOLERANCE):
    """R1, C1 and C2 fitted at the first frequency and checked at the others.

    With VC1 held, the admittance at VCTRL is 1/R1 + jwC2; with VCTRL held, the
    admittance at VC1 is 1/R1 + jwC1.
    """
    if len(rows) < 2:
        raise MeasurementError("the filter fit needs two frequencies, one to check the other")
    fits = []
    for f, at_vctrl, at_vc1 in rows:
        w = 2 * np.pi * f
        if min(at_vctrl.real, at_vc1.real, at_vctrl.imag, at_vc1.imag) <= 0:
            raise MeasurementError(f"the filter admittances at {f:g} Hz are not those of an RC network")
        fits.append((1 / at_vctrl.real, 1 / at_vc1.real, at_vc1.imag / w, at_vctrl.imag / w))
    r1_a, r1_b, c1, c2 = fits[0]
    if abs(r1_a / r1_b - 1) > tolerance:
        raise MeasurementError(f"R1 reads {r1_a:.1f} ohm from VCTRL and {r1_b:.1f} ohm from VC1")
    for f, check in zip([row[0] for row in rows[1:]], fits[1:]):
        for name, first, again in zip(("R1", "R1", "C1", "C2"), fits[0], check):
            if abs(again / first - 1) > tolerance:
                raise MeasurementError(f"{name} reads {first:.4g} at {rows[0][0]:g} Hz but {again:.4g} at {f:g} Hz")
    return 0.5 * (r1_a + r1_b), c1, c2


def filter_values(folder, header, netlist, vdd):
    spice.run(filter_deck(header, netlist, vdd), folder, "filter")
    return fit_filter(read_admittances(folder, FILTER_FREQS))


def loaded_deck(header, netlist, vdd, band, code, volts, freqs=FILTER_FREQS):
    """Two copies of the whole PLL at rest: A driven at VCTRL with VC1 held, B driven at VC1 with
    VCTRL held, so that every block and wire on the two nodes is counted."""
    levels = {"en": 1, "cp_en": 1, "force": 0, "vco_en": 1, "rstb": 1, "ref": 0}
    levels |= _code_levels("fsel", 0, 3) | _code_levels("band", band, 3) | _code_levels("icp", code, 4)
    levels |= _code_levels("s", 4, 3)
    lines = _header("caylock filter nodes as loaded in the loop", header, netlist, vdd)
    lines.append(f".include {TOP}")
    lines += _sources(levels, vdd)
    for copy, (drive, hold) in {"a": ("vctrl", "vc1"), "b": ("vc1", "vctrl")}.items():
        lines += [f"vs{copy} {drive}_{copy} 0 dc {volts} ac 1", f"vh{copy} {hold}_{copy} 0 dc {volts}",
                  f"xpll_{copy} vdd 0 en vco_en cp_en ref rstb force fsel0 fsel1 fsel2 band0 band1 band2",
                  f"+ icp0 icp1 icp2 icp3 s0 s1 s2 vctrl_{copy} vc1_{copy} ck_{copy} fb_{copy} pad_{copy} caylock",
                  f"cpad_{copy} pad_{copy} 0 0.5p",
                  f".ic v(xpll_{copy}.xpfd.rb) = {vdd} v(xpll_{copy}.xpfd.fbb) = {vdd}"]
    commands = []
    for index, f in enumerate(freqs):
        commands += [f"ac lin 1 {f:g} {f:g}",
                     "let yr_a = -real(i(vsa))", "let yi_a = -imag(i(vsa))",
                     "let yr_b = -real(i(vsb))", "let yi_b = -imag(i(vsb))",
                     f"print yr_a yi_a yr_b yi_b > filter_{index}.txt"]
    return "\n".join(lines + _control(*commands))


def loaded_capacitances(rows, r1, tolerance=LOADED_TOLERANCE):
    """Capacitance at VC1 and at VCTRL in the loop, from the last frequency, checked at the others.

    The loads on VCTRL are partly active (the pump's dummy buffer), so its capacitance may move
    a little with frequency; R1 seen from VC1 must be lpf's own.
    """
    fits = []
    for f, at_vctrl, at_vc1 in rows:
        w = 2 * np.pi * f
        if min(at_vctrl.imag, at_vc1.imag, at_vc1.real) <= 0:
            raise MeasurementError(f"the loaded filter admittances at {f:g} Hz are not those of an RC network")
        if abs(1 / at_vc1.real / r1 - 1) > FIT_TOLERANCE:
            raise MeasurementError(f"R1 reads {1 / at_vc1.real:.1f} ohm from VC1 in the loop, not {r1:.1f} ohm")
        fits.append((at_vc1.imag / w, at_vctrl.imag / w))
    for f, (c1, c2) in zip([row[0] for row in rows], fits):
        for name, value, final in (("C1", c1, fits[-1][0]), ("C2", c2, fits[-1][1])):
            if abs(value / final - 1) > tolerance:
                raise MeasurementError(f"{name} in the loop reads {value:.4g} F at {f:g} Hz, {final:.4g} F at {rows[-1][0]:g} Hz")
    return fits[-1]


def loaded_filter(folder, header, netlist, vdd, r1, band, code, volts):
    spice.run(loaded_deck(header, netlist, vdd, band, code, volts), folder, "loaded")
    return loaded_capacitances(read_admittances(folder, FILTER_FREQS), r1)


# ------------------------------------------------------------------------------
# Detector reset delay
# ------------------------------------------------------------------------------
def clock_source(rises, vdd, width=5e-9, edge=EDGE):
    """PWL text of pulses that cross vdd/2 at each of rises, `width` long."""
    points = [(0.0, 0.0)]
    for rise in rises:
        start = rise - edge / 2
        points += [(start, 0.0), (start + edge, vdd), (start + width, vdd), (start + width + edge, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def detector_deck(header, netlist, vdd, cases=RESET_CASES):
    """pfd driving the pump's switches and the top-level wires, REF and FB through 1 kohm."""
    lines = _header("caylock detector reset", header, netlist, vdd)
    lines += _sources({"en": 1} | _code_levels("icp", 8, 4), vdd)
    lines += [spice.driven("ref", clock_source([ref for ref, _ in cases], vdd)),
              spice.driven("fb", clock_source([fb for _, fb in cases], vdd)),
              "vctrl vctrl_src 0 0.9", "rctrl vctrl_src vctrl 100",
              "xbias vdd 0 en nbias pbias npump bias",
              "xpfd vdd 0 ref fb up upb dn dnb pfd",
              "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp",
              *[f"cw_{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb")],
              f".ic v(xpfd.rb) = {vdd} v(xpfd.fbb) = {vdd}"]
    return "\n".join(lines + _control(f"tran 2p {RESET_STOP:g} 0 5p", "wrdata pfd.txt v(up) v(dn)"))


def pulse_widths(time, value, level, starts):
    """Width of the first pulse after each of starts, crossing level both ways."""
    rises = waveform.crossings(time, value, level, "rise")
    falls = waveform.crossings(time, value, level, "fall")
    widths = []
    for start in starts:
        rise = rises[rises >= start]
        if rise.size == 0:
            raise MeasurementError(f"no pulse after {start:g} s")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise MeasurementError(f"the pulse from {rise[0]:g} s never ends")
        widths.append(fall[0] - rise[0])
    return np.array(widths)


def reset_delay(time, up, dn, vdd, cases=RESET_CASES, tolerance=100e-12):
    """Width of the later output's pulse: both at once, REF first, FB first.

    The earlier output must be longer by the lead of its input.
    """
    starts = [min(case) - 1e-9 for case in cases]
    up_widths = pulse_widths(time, up, vdd / 2, starts)
    dn_widths = pulse_widths(time, dn, vdd / 2, starts)
    later = []
    for (ref, fb), up_width, dn_width in zip(cases, up_widths, dn_widths):
        lead = fb - ref
        if abs((up_width - dn_width) - lead) > tolerance:
            raise MeasurementError(f"UP and DN differ by {(up_width - dn_width) * 1e12:.0f} ps for a lead of {lead * 1e12:.0f} ps")
        later += [dn_width] if lead > 0 else [up_width] if lead < 0 else [up_width, dn_width]
    return float(np.mean(later))


def detector_reset(folder, header, netlist, vdd):
    spice.run(detector_deck(header, netlist, vdd), folder, "pfd")
    data = spice.read_table(folder / "pfd.txt")
    return reset_delay(data["time"], data["v(up)"], data["v(dn)"], vdd)


# ------------------------------------------------------------------------------
# Force path: taps, settling, current limits and release step
# ------------------------------------------------------------------------------
def _force_lines(header, netlist, vdd, title):
    lines = _header(title, header, netlist, vdd)
    lines += ["xbias vdd 0 en nbias pbias npump bias",
              "xvforce vdd 0 force fsel0 fsel1 fsel2 nbias vctrl vc1 vforce",
              "xlpf vctrl vc1 0 lpf",
              "cw_vctrl vctrl 0 30f", "cw_vc1 vc1 0 10f"]
    return lines


def tap_deck(header, netlist, vdd):
    """Forced VC1 at each tap, operating points."""
    lines = _force_lines(header, netlist, vdd, "caylock force taps")
    lines += _sources({"en": 1, "force": 1} | _code_levels("fsel", 0, 3), vdd)
    commands = []
    for select in range(5):
        commands += [f"alter v{name} dc={level * vdd}" for name, level in _code_levels("fsel", select, 3).items()]
        commands += ["op", "let tap_vc1 = v(vc1)", "let tap_vctrl = v(vctrl)",
                     f"print tap_vc1 tap_vctrl > tap_{select}.txt"]
    return "\n".join(lines + _control(*commands))


def force_taps(folder, header, netlist, vdd):
    """Forced VC1 at each FSEL as a share of VDD."""
    spice.run(tap_deck(header, netlist, vdd), folder, "taps")
    ratios = []
    for select in range(5):
        vc1, vctrl = read_printed(folder / f"tap_{select}.txt", ("tap_vc1", "tap_vctrl"))
        if abs(vc1 - vctrl) > 1e-3:
            raise MeasurementError(f"the forced VCTRL and VC1 differ by {abs(vc1 - vctrl) * 1e3:.1f} mV")
        ratios.append(vc1 / vdd)
    if np.any(np.diff(ratios) <= 0):
        raise MeasurementError(f"the force taps do not rise with FSEL: {ratios}")
    return ratios


def staircase(changes, edge=0.2e-9):
    """PWL text of a level that takes changes[i] = (time, level) in turn."""
    points = [(0.0, changes[0][1])]
    for (time, level), (_, before) in zip(changes[1:], changes[:-1]):
        points += [(time, before), (time + edge, level)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def force_deck(header, netlist, vdd):
    """From VCTRL and VC1 at 0.3 V: force to the 1.3 V tap, then 0.5 V, then 0.9 V, then release."""
    lines = _force_lines(header, netlist, vdd, "caylock force settling")
    lines += _sources({"en": 1}, vdd)
    lines.append(spice.driven("force", staircase([(0.0, 0.0), (FORCE_PHASES[0][1], vdd), (FORCE_RELEASE, 0.0)])))
    for bit in range(3):
        changes = [(0.0, 0.0)] + [(start, vdd * spice.bits(select, 3)[bit]) for select, start in FORCE_PHASES]
        lines.append(spice.driven(f"fsel{bit}", staircase(changes)))
    lines.append(f".ic v(vctrl) = {FORCE_START} v(vc1) = {FORCE_START}")
    return "\n".join(lines + _control(f"tran 1n {FORCE_STOP:g} 0 2n", "wrdata force.txt v(vctrl) v(vc1)"))


def slew_current(time, volts, capacitance, start, stop, settle=0.1):
    """Largest steady current into capacitance over [start, stop]: the slope of the straight part.

    The slope is taken between 10 and 60 % of the step, where the amplifier is at its limit.
    """
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], volts[inside]
    if t.size < 10:
        raise MeasurementError(f"too few points between {start:g} and {stop:g} s")
    first, last = v[0], v[-1]
    if abs(last - first) < 0.1:
        raise MeasurementError(f"the forced step of {abs(last - first) * 1e3:.0f} mV is too small to slew")
    share = (v - first) / (last - first)
    low = t[np.argmax(share >= settle)]
    high = t[np.argmax(share >= 0.6)]
    if not high > low:
        raise MeasurementError("the forced step has no straight part")
    rate = (np.interp(high, t, v) - np.interp(low, t, v)) / (high - low)
    return abs(rate) * capacitance


def settling_tau(time, volts, start, stop, high=FORCE_SETTLE_FROM, low=FORCE_SETTLE_TO):
    """Time constant of the exponential tail, fitted where the error runs from high to low."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], volts[inside]
    error = np.abs(v - v[-1])
    tail = np.nonzero(error > high)[0]
    begin = tail[-1] + 1 if tail.size else 0
    window = (np.arange(t.size) >= begin) & (error >= low) & (error <= high)
    if np.count_nonzero(window) < 5:
        raise MeasurementError(f"the force settling between {start:g} and {stop:g} s does not reach {low * 1e3:g} mV")
    slope, offset = np.polyfit(t[window], np.log(error[window]), 1)
    if not slope < 0:
        raise MeasurementError("the forced error does not decay")
    misfit = np.max(np.abs(np.log(error[window]) - (slope * t[window] + offset)))
    if misfit > 0.15:
        raise MeasurementError(f"the forced error does not decay exponentially (misfit {misfit:.2f} in its log)")
    return -1.0 / slope


def force_figures(data, capacitance):
    """Settling time constant, up and down current limits, and release steps of VCTRL and VC1."""
    time, vctrl, vc1 = data["time"], data["v(vctrl)"], data["v(vc1)"]
    (_, up_start), (_, down_start), (_, last_start) = FORCE_PHASES
    limit_up = slew_current(time, vc1, capacitance, up_start, down_start)
    limit_dn = slew_current(time, vc1, capacitance, down_start, last_start)
    taus = [settling_tau(time, vc1, up_start, down_start), settling_tau(time, vc1, down_start, last_start)]
    before = FORCE_RELEASE - 5e-9
    after = FORCE_STOP - 5e-9
    steps = [np.interp(after, time, node) - np.interp(before, time, node) for node in (vctrl, vc1)]
    return float(np.mean(taus)), limit_up, limit_dn, steps[0], steps[1]


def force_path(folder, header, netlist, vdd, capacitance):
    spice.run(force_deck(header, netlist, vdd), folder, "force")
    return force_figures(spice.read_table(folder / "force.txt"), capacitance)


# ------------------------------------------------------------------------------
# Pump wake after CP_EN
# ------------------------------------------------------------------------------
def wake_deck(header, netlist, vdd, side, codes=WAKE_CODES):
    """Pump with UP or DN held and the bias settled; CP_EN rises at WAKE_RISE, one run a code."""
    held = {"up": 1, "upb": 0, "dn": 0, "dnb": 1} if side == "up" else {"up": 0, "upb": 1, "dn": 1, "dnb": 0}
    lines = _header(f"caylock pump wake, {side}", header, netlist, vdd)
    lines += _sources({"en": 1} | held | _code_levels("icp", 0, 4), vdd)
    lines += [spice.driven("cp_en", staircase([(0.0, 0.0), (WAKE_RISE, vdd)])),
              f"vctrl vctrl_src 0 {WAKE_VCTRL}", "rctrl vctrl_src vctrl 100",
              "xbias vdd 0 en nbias pbias npump bias",
              "xcp vdd 0 cp_en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp"]
    commands = []
    for code in codes:
        commands += [f"alter v{name} dc={level * vdd}" for name, level in _code_levels("icp", code, 4).items()]
        commands += [f"tran 1n {WAKE_STOP:g} 0 2n", f"wrdata wake_{side}_{code:02d}.txt i(vctrl)"]
    return "\n".join(lines + _control(*commands))


def wake_delay(time, current, start, settled=0.01):
    """Delay of a current step that delivers the same charge as the pump after it is enabled.

    The current's final value is its mean over the last tenth of the run, which must not differ
    from the tenth before by more than `settled`.
    """
    time, current = waveform._checked(time, current)
    span = time[-1] - start
    last = current[time >= time[-1] - span / 10].mean()
    before = current[(time >= time[-1] - span / 5) & (time < time[-1] - span / 10)].mean()
    if not abs(last) > 0:
        raise MeasurementError("the pump gave no current after it was enabled")
    if abs(before / last - 1) > settled:
        raise MeasurementError(f"the pump current is still moving at the end of the run ({before:.3g} A, then {last:.3g} A)")
    inside = time >= start
    t = np.concatenate(([start], time[inside]))
    shortfall = 1 - np.concatenate(([np.interp(start, time, current)], current[inside])) / last
    return float(np.trapezoid(shortfall, t))


def pump_wake(folder, header, netlist, vdd, codes=WAKE_CODES):
    """{code: (up delay, down delay)} after CP_EN rises."""
    delays = {code: [] for code in codes}
    for side, sign in (("up", 1.0), ("dn", -1.0)):
        spice.run(wake_deck(header, netlist, vdd, side, codes), folder, f"wake_{side}")
        for code in codes:
            data = spice.read_table(folder / f"wake_{side}_{code:02d}.txt")
            delays[code].append(wake_delay(data["time"], sign * data["i(vctrl)"], WAKE_RISE))
    return {code: tuple(pair) for code, pair in delays.items()}


# ------------------------------------------------------------------------------
# Bias filter of the ring
# ------------------------------------------------------------------------------
def _ring_lines(header, netlist, vdd, title, band=BIAS_BAND):
    lines = _header(title, header, netlist, vdd)
    lines += _sources(_code_levels("band", band, 3), vdd)
    lines += ["vctrl vctrl_src 0 0.9", "rctrl vctrl_src vctrl 100",
              "xbias vdd 0 en nbias pbias npump bias",
              "xvco vdd 0 vco_en vctrl band0 band1 band2 nbias pbias ck vco",
              "xpresc vdd 0 ck 0 po presc45",
              "xbuf vdd 0 ck pad buf",
              "cpo po 0 10f",
              "cpad pad 0 0.5p"]
    return lines


def bias_filter_deck(header, netlist, vdd, freqs=BIAS_FREQS):
    """Small-signal transfer from NBIAS to the filtered gate, ring enabled."""
    lines = _ring_lines(header, netlist, vdd, "caylock bias filter")
    lines += _sources({"en": 1, "vco_en": 1}, vdd)
    lines.append("iprobe 0 nbias dc 0 ac 1u")
    commands = []
    for index, f in enumerate(freqs):
        commands += [f"ac lin 1 {f:g} {f:g}", "let ratio = v(xvco.nfilt) / v(nbias)",
                     "let ratio_re = real(ratio)", "let ratio_im = imag(ratio)",
                     f"print ratio_re ratio_im > bias_{index}.txt"]
    return "\n".join(lines + _control(*commands))


def single_pole_tau(freqs, ratios, tolerance=0.03):
    """Time constant of a one-pole low-pass from its complex gain, by magnitude and by phase.

    Both estimates at every frequency must agree within tolerance.
    """
    taus = []
    for f, h in zip(freqs, ratios):
        w = 2 * np.pi * f
        if not 0 < abs(h) < 1 or h.imag >= 0:
            raise MeasurementError(f"the bias filter's gain {h:.4g} at {f:g} Hz is not a low-pass one")
        by_magnitude = np.sqrt(1 / abs(h) ** 2 - 1) / w
        by_phase = np.tan(-np.angle(h)) / w
        taus += [by_magnitude, by_phase]
    taus = np.array(taus)
    if np.min(taus) <= 0 or np.max(taus) / np.min(taus) - 1 > tolerance:
        raise MeasurementError(f"the bias filter is not a single pole: {np.round(taus * 1e6, 3)} us")
    return float(np.mean(taus))


def bias_filter_tau(folder, header, netlist, vdd):
    spice.run(bias_filter_deck(header, netlist, vdd), folder, "bias_filter")
    ratios = []
    for index in range(len(BIAS_FREQS)):
        real, imag = read_printed(folder / f"bias_{index}.txt", ("ratio_re", "ratio_im"))
        ratios.append(complex(real, imag))
    return single_pole_tau(BIAS_FREQS, ratios)


def start_deck(header, netlist, vdd, delay, band=BIAS_BAND):
    """Two rings started together: one whose bias EN rose `delay` before (cold), one whose bias
    was settled from the start (warm). Sharing every time step, they differ only by their bias."""
    release = BIAS_EN + delay
    lines = _header("caylock ring start after EN", header, netlist, vdd)
    lines += _sources(_code_levels("band", band, 3), vdd)
    lines += [spice.driven("en_cold", staircase([(0.0, 0.0), (BIAS_EN, vdd)])),
              spice.driven("en_warm", f"{vdd}"),
              spice.driven("vco_en", staircase([(0.0, 0.0), (release, vdd)])),
              "vctrl vctrl_src 0 0.9", "rctrl vctrl_src vctrl 100"]
    for copy in ("cold", "warm"):
        lines += [f"xbias_{copy} vdd 0 en_{copy} nbias_{copy} pbias_{copy} npump_{copy} bias",
                  f"xvco_{copy} vdd 0 vco_en vctrl band0 band1 band2 nbias_{copy} pbias_{copy} ck_{copy} vco",
                  f"xpresc_{copy} vdd 0 ck_{copy} 0 po_{copy} presc45",
                  f"xbuf_{copy} vdd 0 ck_{copy} pad_{copy} buf",
                  f"cpo_{copy} po_{copy} 0 10f",
                  f"cpad_{copy} pad_{copy} 0 0.5p"]
    stop = release + BIAS_WINDOW[1] + 5e-9
    return "\n".join(lines + _control(f"tran {BIAS_STEP / 2:g} {stop:.6e} 0 {BIAS_STEP:g}",
                                       "wrdata start.txt v(ck_cold) v(ck_warm)"))


def release_step(cold_hz, warm_hz, window, tau):
    """Share of frequency missing at the ring's release, taken back from the window's middle."""
    middle = 0.5 * (window[0] + window[1])
    return (cold_hz / warm_hz - 1) * np.exp(middle / tau)


def bias_release(folder, header, netlist, vdd, tau, delay):
    """Release step of the ring when VCO_EN follows EN by delay, as a share of its frequency."""
    spice.run(start_deck(header, netlist, vdd, delay), folder, "start")
    data = spice.read_table(folder / "start.txt")
    released = BIAS_EN + delay
    hz = [waveform.frequency(data["time"], data[f"v(ck_{copy})"], vdd / 2,
                             start=released + BIAS_WINDOW[0], stop=released + BIAS_WINDOW[1])
          for copy in ("cold", "warm")]
    return release_step(hz[0], hz[1], BIAS_WINDOW, tau), hz[0], hz[1]


# ------------------------------------------------------------------------------
# Ring control lag
# ------------------------------------------------------------------------------
def lag_deck(header, netlist, vdd, band, volts):
    """The ring with its bias and loads, VCTRL stepped up by LAG_STEP and back."""
    start, up, down = LAG_TIMES
    lines = _header("caylock ring control lag", header, netlist, vdd)
    lines += _sources(_code_levels("band", band, 3) | {"en": 1}, vdd)
    level = staircase([(0.0, volts - LAG_STEP / 2), (up, volts + LAG_STEP / 2), (down, volts - LAG_STEP / 2)],
                      edge=10e-12)
    lines += [spice.driven("vco_en", staircase([(0.0, 0.0), (start, vdd)])),
              f"vctrl vctrl_src 0 {level}", "rctrl vctrl_src vctrl 100",
              "xbias vdd 0 en nbias pbias npump bias",
              "xvco vdd 0 vco_en vctrl band0 band1 band2 nbias pbias ck vco",
              "xpresc vdd 0 ck 0 po presc45",
              "xbuf vdd 0 ck pad buf",
              "cpo po 0 10f",
              "cpad pad 0 0.5p"]
    stop = down + LAG_SPAN
    return "\n".join(lines + _control(f"tran 5p {stop:.6e} 0 {LAG_MAX_STEP:g}", "wrdata lag.txt v(ck)"))


def step_lag(edges, step, span, before=LAG_BEFORE):
    """Equal-area delay of the ring's frequency after a VCTRL step at time step.

    The frequency before is the mean over `before` ahead of the step, the one after the mean over
    the last third of `span`; each period counts at its middle.
    """
    periods = np.diff(edges)
    middles = 0.5 * (edges[1:] + edges[:-1])
    old = periods[(middles > step - before) & (middles < step)]
    new = periods[(middles > step + span * 2 / 3) & (middles < step + span)]
    if old.size < 5 or new.size < 5:
        raise MeasurementError(f"too few ring periods around the step at {step:g} s")
    f_old, f_new = 1 / old.mean(), 1 / new.mean()
    if abs(f_new / f_old - 1) < 0.005:
        raise MeasurementError("the VCTRL step barely moved the ring's frequency")
    after = (edges[:-1] >= step) & (edges[1:] <= step + span)
    if np.count_nonzero(after) < 10:
        raise MeasurementError(f"too few ring periods after the step at {step:g} s")
    share = (1 / periods[after] - f_old) / (f_new - f_old)
    return float(np.sum((1 - share) * periods[after]))


def ring_lag(folder, header, netlist, vdd, band, volts, tolerance=0.3):
    """Lag of the ring's frequency behind VCTRL: the mean equal-area delay of a rising and a
    falling step, which must agree within tolerance."""
    spice.run(lag_deck(header, netlist, vdd, band, volts), folder, "lag")
    data = spice.read_table(folder / "lag.txt")
    edges = waveform.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    _, up, down = LAG_TIMES
    lags = [step_lag(edges, up, LAG_SPAN), step_lag(edges, down, LAG_SPAN)]
    if not min(lags) > 0 or max(lags) / min(lags) - 1 > tolerance:
        raise MeasurementError(f"the ring's lag reads {lags[0] * 1e9:.2f} ns rising and {lags[1] * 1e9:.2f} ns falling")
    return float(np.mean(lags))


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------
def tuning_table(folder, header, netlist, vdd, volts):
    """Every band at each of volts, in one sweep."""
    return vco.sweep(folder, header, netlist, vco.serpentine(vco.BANDS, list(volts)), vdd, "tuning")
