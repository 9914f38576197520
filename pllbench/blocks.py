# ------------------------------------------------------------------------------
# blocks.py    block measurements for the loop model's parameters
# ------------------------------------------------------------------------------
import numpy as np

from . import spice, vco, waveform
from .loop import FREF, ROOT
from .waveform import MeasurementError

TOP = ROOT / "circuits" / "caylock.spice"
REF_PERIOD = 1 / FREF

# pump and filter
CODES            = range(16)
PUMP_STEP        = 0.1
PUMP_LEAK        = 3e-6
FILTER_BIAS      = 0.9
FILTER_FREQS     = (1e5, 1e6)
FIT_TOLERANCE    = 0.02
LOADED_TOLERANCE = 0.05

# detector: both at once, REF first, FB first
RESET_CASES = ((10e-9, 10e-9), (30e-9, 31e-9), (51e-9, 50e-9))
RESET_STOP  = 70e-9
EDGE        = 50e-12

# force: from 0.3 V slewing to the 1.3 V tap and to the 0.5 V tap, settled at the 0.9 V tap,
# then the sequencer's steps to 0.7, 1.1 and 0.9 V and the release
FORCE_START       = 0.3
FORCE_ON          = 20e-9
FORCE_SLEWS       = (4, 0)
FORCE_HOME        = 2
FORCE_STEPS       = (1, 3, 2)
FORCE_FITTED      = (1, 3)
FORCE_CYCLES      = 160
FORCE_AFTER       = 5
FORCE_SETTLE_FROM = 30e-3
FORCE_SETTLE_TO   = 2e-3
FORCE_SETTLED     = 0.2e-3
FORCE_SEQUENCER   = 64
FORCE_TAU_SPREAD  = 1.5
SLEW_FLATNESS     = 0.15

# pump wake
WAKE_RISE    = 20e-9
WAKE_CYCLES  = 150
WAKE_CODES   = range(1, 16)
WAKE_VCTRL   = 0.9
WAKE_SETTLED = 2e-3

# bias filter and release
BIAS_FREQS  = (2e4, 7e4, 2e5)
BIAS_EN     = 10e-9
BIAS_WINDOW = (40e-9, 100e-9)
BIAS_BAND   = 3
BIAS_STEP   = 1e-9

# ring control lag: the ring runs LAG_WARM_CYCLES before the first step
LAG_STEP        = 0.1
LAG_WARM_CYCLES = 3
LAG_APART       = 120e-9
LAG_SPAN        = 110e-9
LAG_AFTER       = 5e-9
LAG_BEFORE      = 40e-9
LAG_FLATNESS    = 0.01
LAG_GROUP       = 4
LAG_MAX_STEP    = 10e-12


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
def pump_volts(vdd, step=PUMP_STEP):
    """VCTRL from 0 V in steps of `step`, and the rail, at least half a step above the last."""
    inside = np.round(np.arange(0.0, vdd - step / 2, step), 6)
    return np.append(inside, vdd)


def pump_deck(header, netlist, vdd, volts):
    """Bias and pump at operating points, VCTRL swept from a source behind 100 ohm.

    The sweep runs on an even grid from volts[0] to volts[-2], then takes volts[-1] alone.
    """
    step = volts[1] - volts[0]
    if len(volts) < 4 or not np.allclose(np.diff(volts[:-1]), step) or not volts[-1] > volts[-2]:
        raise MeasurementError("the pump voltages must be an even grid of three or more and one point above it")
    steer = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    lines = _header("caylock pump currents", header, netlist, vdd)
    lines += _sources({"en": 1} | steer | _code_levels("icp", 0, 4), vdd)
    lines += ["vctrl vctrl_src 0 0.9", "rctrl vctrl_src vctrl 100",
              "xbias vdd 0 en nbias pbias npump bias",
              "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp"]
    sweeps = (f"dc vctrl {volts[0]:g} {volts[-2] + step / 2:g} {step:g}", f"dc vctrl {volts[-1]:g} {volts[-1]:g} {step:g}")
    commands = []
    for side, held in (("up", {"up": 1, "upb": 0, "dn": 0, "dnb": 1}),
                       ("dn", {"up": 0, "upb": 1, "dn": 1, "dnb": 0})):
        commands += [f"alter v{name} dc={level * vdd}" for name, level in held.items()]
        for code in CODES:
            commands += [f"alter v{name} dc={level * vdd}" for name, level in _code_levels("icp", code, 4).items()]
            for part, sweep in enumerate(sweeps):
                commands += [sweep, f"wrdata pump_{side}_{code:02d}_{part}.txt i(vctrl)"]
    return "\n".join(lines + _control(*commands))


def pump_table(folder, header, netlist, vdd, volts=None):
    """{code: (volts, up_a, dn_a)} from 0 V to the rail, each current drawn from VCTRL counted positive."""
    volts = pump_volts(vdd) if volts is None else np.asarray(volts, float)
    spice.run(pump_deck(header, netlist, vdd, volts), folder, "pump")
    table = {}
    for code in CODES:
        sides = []
        for side, sign in (("up", 1.0), ("dn", -1.0)):
            parts = [spice.read_table(folder / f"pump_{side}_{code:02d}_{part}.txt") for part in (0, 1)]
            swept = np.concatenate([part["v-sweep"] for part in parts])
            if swept.size != volts.size or not np.allclose(swept, volts, atol=1e-6):
                raise MeasurementError(f"the pump sweep ran {np.round(swept, 3)} V, not {np.round(volts, 3)} V")
            sides.append((swept, sign * np.concatenate([part["i(vctrl)"] for part in parts])))
        table[code] = pump_rows(sides[0], sides[1])
    return table


def pump_rows(up, dn, leak=PUMP_LEAK):
    """Checked (volts, up_a, dn_a) from the swept up and down runs.

    At the rail the held side gives nothing and leakage flows the other way: 1.7 uA at ff_hot
    and code 15, because the dummy buffer can't follow VCTRL there, DUM falls to 0.36 V and the
    off lvt dummy switch leaks from CSP. Up to `leak` is taken as zero, because the model's idle
    pump gives none. A swapped UP or DN sends a whole unit the wrong way.
    """
    (volts_up, up_a), (volts_dn, dn_a) = up, dn
    if len(volts_up) < 3 or len(volts_up) != len(volts_dn) or not np.allclose(volts_up, volts_dn):
        raise MeasurementError("the up and down sweeps need the same three or more voltages")
    if np.any(np.diff(volts_up) <= 0):
        raise MeasurementError("the pump voltages must rise")
    if np.any(up_a < -leak) or np.any(dn_a < -leak):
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


def without_detector(text, name="caylock_open"):
    """The top-level subcircuit renamed to `name`, its pfd instance removed and the pfd's outputs
    UP, UPB, DN, DNB and ACT made ports."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt caylock ")]
    detectors = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == "xpfd"]
    if len(heads) != 1 or len(detectors) != 1:
        raise MeasurementError(f"the top level holds {len(heads)} caylock subcircuits and {len(detectors)} pfd instances, not one each")
    outputs = [word.lower() for word in lines[detectors[0]].split()[1:-1]]
    if outputs[-5:] != ["up", "upb", "dn", "dnb", "act"] or lines[detectors[0]].split()[-1].lower() != "pfd":
        raise MeasurementError(f"the pfd instance does not end in UP UPB DN DNB ACT pfd: {lines[detectors[0]]!r}")
    last = heads[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    lines[heads[0]] = lines[heads[0]].replace(lines[heads[0]].split()[1], name, 1)
    lines[last] += " UP UPB DN DNB ACT"
    del lines[detectors[0]]
    lines = [line for line in lines if not line.lower().startswith(".ends")] + [f".ends {name}"]
    return "\n".join(lines)


def loaded_deck(header, netlist, vdd, band, code, volts, freqs=FILTER_FREQS, top=TOP):
    """Two copies of the whole PLL at rest: A driven at VCTRL with VC1 held, B driven at VC1 with
    VCTRL held, so that every block and wire on the two nodes is counted.

    The detector has three stable DC states, and in one the pump runs at full current into
    VCTRL. It is left out and the pump's UP, UPB, DN and DNB are driven at their idle levels, so
    the operating point is unique. Its only load on VCTRL is through the pump's switches. ACT is
    held low, the detector's idle level, on the width check that it feeds.
    """
    levels = {"en": 1, "cp_en": 1, "force": 0, "vco_en": 1, "rstb": 1, "ref": 0,
              "up": 0, "upb": 1, "dn": 0, "dnb": 1, "act": 0}
    levels |= _code_levels("fsel", 0, 3) | _code_levels("band", band, 3) | _code_levels("icp", code, 4)
    levels |= _code_levels("s", 4, 3)
    lines = _header("caylock filter nodes as loaded in the loop", header, netlist, vdd)
    lines.append(without_detector(top.read_text()))
    lines += _sources(levels, vdd)
    for copy, (drive, hold) in {"a": ("vctrl", "vc1"), "b": ("vc1", "vctrl")}.items():
        lines += [f"vs{copy} {drive}_{copy} 0 dc {volts} ac 1", f"vh{copy} {hold}_{copy} 0 dc {volts}",
                  f"xpll_{copy} vdd 0 en vco_en cp_en ref rstb force fsel0 fsel1 fsel2 band0 band1 band2",
                  f"+ icp0 icp1 icp2 icp3 s0 s1 s2 vctrl_{copy} vc1_{copy} ck_{copy} fb_{copy} pad_{copy} wide_{copy}",
                  "+ up upb dn dnb act caylock_open",
                  f"cpad_{copy} pad_{copy} 0 0.5p"]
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
              "xpfd vdd 0 ref fb up upb dn dnb act pfd",
              "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp",
              *[f"cw_{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb", "act")],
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


def force_schedule(window=FORCE_CYCLES * REF_PERIOD):
    """[(FSEL, start)] of each forced step, the release and the end of the run."""
    selects = [*FORCE_SLEWS, FORCE_HOME, *FORCE_STEPS]
    phases = [(select, FORCE_ON + index * window) for index, select in enumerate(selects)]
    release = FORCE_ON + len(selects) * window
    return phases, release, release + FORCE_AFTER * REF_PERIOD


def force_deck(header, netlist, vdd):
    """From VCTRL and VC1 at FORCE_START, the forced steps of force_schedule, then the release."""
    phases, release, stop = force_schedule()
    lines = _force_lines(header, netlist, vdd, "caylock force settling")
    lines += _sources({"en": 1}, vdd)
    lines.append(spice.driven("force", staircase([(0.0, 0.0), (FORCE_ON, vdd), (release, 0.0)])))
    for bit in range(3):
        changes = [(0.0, 0.0)] + [(start, vdd * spice.bits(select, 3)[bit]) for select, start in phases]
        lines.append(spice.driven(f"fsel{bit}", staircase(changes)))
    lines.append(f".ic v(vctrl) = {FORCE_START} v(vc1) = {FORCE_START}")
    return "\n".join(lines + _control(f"tran 1n {stop:.6e} 0 2n", "wrdata force.txt v(vctrl) v(vc1)"))


def _window(time, volts, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"too few points between {start:g} and {stop:g} s")
    return time[inside], volts[inside]


def settled_error(time, volts, start, stop, final, settled=FORCE_SETTLED):
    """Error from final at the end of the window, which must lie within `settled`."""
    t, v = _window(time, volts, start, stop)
    error = v[-1] - final
    if abs(error) > settled:
        raise MeasurementError(f"the forced node ends {error * 1e3:+.2f} mV from its tap at {final:.4f} V "
                               f"after {(stop - start) * 1e6:.2f} us: the window is too short or the tap is wrong")
    return error


def slew_current(time, volts, capacitance, start, stop, final, settle=0.3, flatness=SLEW_FLATNESS):
    """Steady current into capacitance while the node slews from its start towards final.

    The slope is taken between 30 and 60 % of the step, where the amplifier is at its limit, and
    its two halves must agree within flatness. The rising step starts at FORCE_START, below the
    amplifier's input range, and its first fifth runs up to 1.6 times faster than the limit.
    """
    t, v = _window(time, volts, start, stop)
    first = v[0]
    if abs(final - first) < 0.1:
        raise MeasurementError(f"the forced step of {abs(final - first) * 1e3:.0f} mV is too small to slew")
    share = (v - first) / (final - first)
    marks = []
    for level in (settle, 0.5 * (settle + 0.6), 0.6):
        if not np.any(share >= level):
            raise MeasurementError(f"the forced step never reaches {100 * level:.0f} % of the way to {final:.4f} V")
        marks.append(t[np.argmax(share >= level)])
    if not marks[0] < marks[1] < marks[2]:
        raise MeasurementError("the forced step has no straight part")
    rates = [(np.interp(later, t, v) - np.interp(early, t, v)) / (later - early)
             for early, later in zip(marks[:-1], marks[1:])]
    if abs(rates[0] / rates[1] - 1) > flatness:
        raise MeasurementError(f"the forced step does not slew: {rates[0] * 1e-6:.3f} V/us, then {rates[1] * 1e-6:.3f} V/us")
    rate = (np.interp(marks[2], t, v) - np.interp(marks[0], t, v)) / (marks[2] - marks[0])
    return abs(rate) * capacitance


def settling_tau(time, volts, start, stop, final, high=FORCE_SETTLE_FROM, low=FORCE_SETTLE_TO,
                 settled=FORCE_SETTLED):
    """Time constant of the exponential tail towards the tap's own final value.

    The fit runs over the first approach, where the error falls from high to low.
    """
    settled_error(time, volts, start, stop, final, settled)
    t, v = _window(time, volts, start, stop)
    error = (v - final) * np.sign(v[0] - final)
    if not error[0] > high:
        raise MeasurementError(f"the forced step of {error[0] * 1e3:.1f} mV starts inside the fit's {high * 1e3:g} mV")
    begin = np.argmax(error < high)
    end = np.argmax(error < low)
    window = slice(begin, end)
    if end - begin < 5:
        raise MeasurementError(f"the force settling between {start:g} and {stop:g} s has too few points "
                               f"from {high * 1e3:g} to {low * 1e3:g} mV")
    slope, offset = np.polyfit(t[window], np.log(error[window]), 1)
    if not slope < 0:
        raise MeasurementError("the forced error does not decay")
    misfit = np.max(np.abs(np.log(error[window]) - (slope * t[window] + offset)))
    if misfit > 0.15:
        raise MeasurementError(f"the forced error does not decay exponentially (misfit {misfit:.2f} in its log)")
    return -1.0 / slope


def overshoot(time, volts, start, stop, final):
    """Largest excursion past final after a step towards it, zero if there is none."""
    t, v = _window(time, volts, start, stop)
    return max(0.0, float(np.max((final - v) * np.sign(v[0] - final))))


def force_figures(data, capacitance, finals):
    """Settling time constant, up and down current limits, release steps of VCTRL and VC1, and
    the settling of the sequencer's steps. finals holds each tap's own forced voltage.

    Steps into the 0.9 V tap overshoot by 2 to 8 mV at ss, -40 C and 1.71 V, which one time
    constant can't follow, so the time constant comes from the trim's steps to 0.7 and 1.1 V.
    Every step must still settle within FORCE_SETTLED by the end of its window.
    """
    time, vctrl, vc1 = data["time"], data["v(vctrl)"], data["v(vc1)"]
    phases, release, stop = force_schedule()
    ends = [start for _, start in phases[1:]] + [release]
    windows = [(select, start, end) for (select, start), end in zip(phases, ends)]
    for select, start, end in windows:
        settled_error(time, vc1, start, end, finals[select])

    # current limits
    slews = [slew_current(time, vc1, capacitance, start, end, finals[select])
             for select, start, end in windows[:len(FORCE_SLEWS)]]

    # the sequencer's steps
    steps = windows[len(FORCE_SLEWS) + 1:]
    taus = [settling_tau(time, vc1, start, end, finals[select]) for select, start, end in steps if select in FORCE_FITTED]
    if len(taus) < 2 or max(taus) / min(taus) > FORCE_TAU_SPREAD:
        raise MeasurementError(f"the trim's steps settle with time constants of {', '.join(f'{tau * 1e9:.1f}' for tau in taus)} ns, "
                               f"more than {FORCE_TAU_SPREAD:g} times apart")
    sequencer = [abs(np.interp(start + FORCE_SEQUENCER * REF_PERIOD, time, vc1) - finals[select])
                 for select, start, _ in steps]
    overshoots = [overshoot(time, vc1, start, end, finals[select]) for select, start, end in steps]

    # release
    before = release - 5e-9
    after = stop - 5e-9
    release_steps = [np.interp(after, time, node) - np.interp(before, time, node) for node in (vctrl, vc1)]
    return {"tau": float(np.mean(taus)), "limit_up": slews[0], "limit_dn": slews[1],
            "release_vctrl": release_steps[0], "release_vc1": release_steps[1],
            "sequencer_error": max(sequencer), "overshoot": max(overshoots)}


def force_path(folder, header, netlist, vdd, capacitance, ratios):
    """Force figures, each step judged against its tap's forced VC1 (ratios of VDD, by FSEL)."""
    spice.run(force_deck(header, netlist, vdd), folder, "force")
    return force_figures(spice.read_table(folder / "force.txt"), capacitance, [ratio * vdd for ratio in ratios])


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
    stop = WAKE_RISE + WAKE_CYCLES * REF_PERIOD
    commands = []
    for code in codes:
        commands += [f"alter v{name} dc={level * vdd}" for name, level in _code_levels("icp", code, 4).items()]
        commands += [f"tran 1n {stop:.6e} 0 2n", f"wrdata wake_{side}_{code:02d}.txt i(vctrl)"]
    return "\n".join(lines + _control(*commands))


def wake_delay(time, current, start, final, settled=WAKE_SETTLED):
    """Delay of a current step to final that delivers the same charge as the pump after it is
    enabled. final is the pump's current at its operating point, and the mean over the last
    tenth of the run must lie within `settled` of it.
    """
    time, current = waveform._checked(time, current)
    if not final > 0:
        raise MeasurementError(f"the pump's settled current is {final:.3g} A")
    span = time[-1] - start
    last = current[time >= time[-1] - span / 10].mean()
    if abs(last / final - 1) > settled:
        raise MeasurementError(f"the pump ends the run at {last:.4g} A, not at its operating point's {final:.4g} A: "
                               "the window is too short")
    inside = time >= start
    t = np.concatenate(([start], time[inside]))
    shortfall = 1 - np.concatenate(([np.interp(start, time, current)], current[inside])) / final
    return float(np.trapezoid(shortfall, t))


def pump_wake(folder, header, netlist, vdd, table, codes=WAKE_CODES):
    """{code: (up delay, down delay)} after CP_EN rises, towards the currents of the pump table."""
    delays = {code: [] for code in codes}
    for side, sign in (("up", 1.0), ("dn", -1.0)):
        spice.run(wake_deck(header, netlist, vdd, side, codes), folder, f"wake_{side}")
        for code in codes:
            grid, up_a, dn_a = table[code]
            final = np.interp(WAKE_VCTRL, grid, up_a if side == "up" else dn_a)
            data = spice.read_table(folder / f"wake_{side}_{code:02d}.txt")
            delays[code].append(wake_delay(data["time"], sign * data["i(vctrl)"], WAKE_RISE, final))
    return {code: tuple(pair) for code, pair in delays.items()}


# ------------------------------------------------------------------------------
# Bias filter of the ring
# ------------------------------------------------------------------------------
def _ring_lines(header, netlist, vdd, title, band=BIAS_BAND):
    lines = _header(title, header, netlist, vdd)
    lines += _sources(_code_levels("band", band, 3), vdd)
    lines += ["vctrl vctrl_src 0 0.9", "rctrl vctrl_src vctrl 100",
              *vco.RING_WITH_LOAD]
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
def lag_times():
    """Rising and falling steps, from the ring's release at time zero."""
    up = LAG_WARM_CYCLES * REF_PERIOD
    return up, up + LAG_APART


def lag_deck(header, netlist, vdd, band, volts):
    """The ring with its bias and loads, VCTRL stepped up by LAG_STEP and back.

    The ring runs from an operating point with all three ring nodes held low. A ring node that is
    high while the ring is held leaves its off band capacitors' floating plates near 0 V, and once
    the ring runs they pump up through the switch junctions over a microsecond and more, which
    moved the frequency by 0.3 % at ss. Under a low node each plate already sits where it settles.
    EN and VCO_EN are high in the operating point, so the bias filters start at their bias.
    """
    up, down = lag_times()
    lines = _header("caylock ring control lag", header, netlist, vdd)
    lines += _sources(_code_levels("band", band, 3) | {"en": 1, "vco_en": 1}, vdd)
    level = staircase([(0.0, volts - LAG_STEP / 2), (up, volts + LAG_STEP / 2), (down, volts - LAG_STEP / 2)],
                      edge=10e-12)
    lines += [f"vctrl vctrl_src 0 {level}", "rctrl vctrl_src vctrl 100",
              *vco.RING_WITH_LOAD, vco.RING_START]
    stop = down + LAG_SPAN + LAG_AFTER
    return "\n".join(lines + _control(f"tran 5p {stop:.6e} 0 {LAG_MAX_STEP:g}", "wrdata lag.txt v(ck)"))


def group_rate(edges, start, stop, group=LAG_GROUP):
    """Mean frequency over the whole groups of `group` periods that lie inside [start, stop]."""
    inside = np.nonzero((edges >= start) & (edges <= stop))[0]
    groups = (inside.size - 1) // group
    if groups < 3:
        raise MeasurementError(f"too few ring periods between {start:g} and {stop:g} s")
    first, last = inside[0], inside[0] + groups * group
    return groups * group / (edges[last] - edges[first])


def step_lag(edges, step, span, before=LAG_BEFORE, flatness=LAG_FLATNESS):
    """Equal-area delay of the ring's frequency after a VCTRL step at time step: the cycles it
    falls short of a step to the new frequency at once, over the frequency step.

    The frequency before is taken over `before` ahead of the step, the one after over the last
    third of `span`, and the middle third must lie within flatness of the step from it. Every
    rate is taken over whole groups of LAG_GROUP periods, because the prescaler loads one edge
    in four and makes the periods alternate by 0.1 %.
    """
    edges = np.asarray(edges, float)
    f_old = group_rate(edges, step - before, step)
    f_middle = group_rate(edges, step + span / 3, step + span * 2 / 3)
    f_new = group_rate(edges, step + span * 2 / 3, step + span)
    if abs(f_new / f_old - 1) < 0.005:
        raise MeasurementError("the VCTRL step barely moved the ring's frequency")
    if abs((f_new - f_middle) / (f_new - f_old)) > flatness:
        raise MeasurementError(f"the ring still moves {100 * (f_new - f_middle) / (f_new - f_old):.1f} % of the step "
                               f"late after the step at {step:g} s")
    if not (edges[0] < step and edges[-1] > step + span):
        raise MeasurementError(f"the ring's edges do not cover the step at {step:g} s")
    cycles = np.interp([step, step + span], edges, np.arange(edges.size))
    shortfall = f_new * span - (cycles[1] - cycles[0])
    return float(shortfall / (f_new - f_old))


def ring_lag(folder, header, netlist, vdd, band, volts, tolerance=0.3):
    """Lag of the ring's frequency behind VCTRL: the mean equal-area delay of a rising and a
    falling step, which must agree within tolerance."""
    spice.run(lag_deck(header, netlist, vdd, band, volts), folder, "lag")
    data = spice.read_table(folder / "lag.txt")
    edges = waveform.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    up, down = lag_times()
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
