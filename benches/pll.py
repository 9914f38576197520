#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pll.py    model, loop, pump and spur benches of the PLL
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import blocks, loop, model, params, pump, spice, vco, waveform, width  # noqa: E402

RATIOS          = range(16, 21)

# Each tuning point is read from 10 to 20 ns after its step, where it lies within
# 0.07 % of a reading 25 ns after. The ring starts with its nodes low, so it does
# not creep and the first point needs no hold.
TUNING_VOLTS    = np.round(np.arange(0.5, 1.301, 0.1), 3)
TUNING_DWELL    = 20e-9
TUNING_SETTLE   = 10e-9
TUNING_STEP     = 14e-12

# The cold starts step the ring twice a cycle instead of the model's eight. The
# lock voltage and every count agree, and the runs take a third of the time.
COLD_LIMIT      = 4000
COLD_STEPS      = 2
COMPARED_CYCLES = 40

# The closed run ends at the last compared cycle, which also holds the lock
# limit of 40 cycles, so a run that never locks still reads past the limit.
CLOSED_CYCLES   = COMPARED_CYCLES
FORCE_WIRES     = 40e-15


# ------------------------------------------------------------------------------
# Block parameters
# ------------------------------------------------------------------------------
def fine_sweep(folder, header, netlist, supply, bands, volts, name):
    """Tuning points of the given bands, with the sweep timing of the model's table."""
    return vco.sweep(folder, header, netlist, vco.serpentine(bands, sorted(volts)), supply, name,
                     dwell=TUNING_DWELL, settle=TUNING_SETTLE, max_step=TUNING_STEP)


def pump_blocks(folder, header, netlist, supply, wake=True):
    pump = blocks.pump_table(folder, header, netlist, supply)
    found = {"pump": pump}
    if wake:
        found["wake"] = blocks.pump_wake(folder, header, netlist, supply, pump)
    return found


def filter_blocks(folder, header, netlist, supply, force=True, release_delay=None):
    """Filter, detector, the width check's ACT threshold and, when asked, the force path and the
    ring's bias filter and release."""
    r1, c1, c2 = blocks.filter_values(folder, header, netlist, supply)
    found = {"r1": r1, "c1": c1, "c2": c2, "reset": blocks.detector_reset(folder, header, netlist, supply),
             "width": width.act_threshold(folder, header, netlist, supply)}
    if force:
        found["taps"] = blocks.force_taps(folder, header, netlist, supply)
        found["force"] = blocks.force_path(folder, header, netlist, supply, c1 + c2 + FORCE_WIRES, found["taps"])
        found["bias_tau"] = blocks.bias_filter_tau(folder, header, netlist, supply)
    if release_delay is not None:
        found["release"] = blocks.bias_release(folder, header, netlist, supply, found["bias_tau"], release_delay)
    return found


def preset_blocks(folder, header, netlist, supply, r1, preset):
    """Loaded filter nodes and the ring's lag at preset, a (band, code, VCTRL) triple."""
    band, code, volts = preset
    (loop_c1, loop_c2), lag = spice.side_by_side(
        lambda: blocks.loaded_filter(folder, header, netlist, supply, r1, band, code, volts),
        lambda: blocks.ring_lag(folder, header, netlist, supply, band, volts))
    return {"loop_c1": loop_c1, "loop_c2": loop_c2, "lag": lag}


def write_parameters(folder, supply, tuning, title, found, release_delay=None):
    """Write the model's parameter file from the block figures in found; return its path and a
    dict of the figures to print. The force path, pump wake and bias filter are written when found
    holds them."""
    r1, c1, c2, loop_c1, loop_c2 = (found[name] for name in ("r1", "c1", "c2", "loop_c1", "loop_c2"))
    reset, lag, pump, check = found["reset"], found["lag"], found["pump"], found["width"]

    out = params.ParameterFile(title)
    out.comment(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, process {os.environ.get('SIGNOFF_PROCESS', '?')}, "
                f"{supply} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")
    out.value("vdd_v", supply)
    out.comment(f"lpf alone: C1 {c1:.4e} F, C2 {c2:.4e} F; below, each node with every block and wire on it")
    out.value("lpf_r1_ohm", r1)
    out.value("loop_c1_f", loop_c1)
    out.value("loop_c2_f", loop_c2)
    out.value("pfd_reset_delay_s", reset)
    out.comment("width check: the ACT pulse width that sets WIDE, with ACT from a source")
    out.value("pfd_width_threshold_s", check)
    out.value("vco_lag_s", lag)
    figures = {"r1_kohm": r1 / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "loop_c1_pf": loop_c1 * 1e12,
               "loop_c2_pf": loop_c2 * 1e12, "reset_delay_ps": reset * 1e12,
               "width_threshold_ns": check * 1e9, "ring_lag_ns": lag * 1e9}

    # force path and bias filter
    if "force" in found:
        force, bias_tau = found["force"], found["bias_tau"]
        out.value("force_tau_s", force["tau"])
        out.value("force_limit_up_a", force["limit_up"])
        out.value("force_limit_dn_a", force["limit_dn"])
        out.value("force_release_vctrl_v", force["release_vctrl"])
        out.value("force_release_vc1_v", force["release_vc1"])
        out.value("bias_filter_tau_s", bias_tau)
        figures |= {"force_tau_ns": force["tau"] * 1e9, "force_limit_up_ua": force["limit_up"] * 1e6,
                    "force_limit_dn_ua": force["limit_dn"] * 1e6, "force_release_mv": force["release_vc1"] * 1e3,
                    "force_sequencer_error_mv": force["sequencer_error"] * 1e3,
                    "force_overshoot_mv": force["overshoot"] * 1e3, "bias_filter_tau_us": bias_tau * 1e6}
        out.comment("force_fsel_ratio: FSEL, forced VC1 as a share of VDD")
        for select, ratio in enumerate(found["taps"]):
            out.row("force_fsel_ratio", select, ratio)
    else:
        out.comment("no force path or bias filter: FORCE stays low in this bench")
    if release_delay is None:
        out.comment("no bias_release_step: the ring starts with its bias settled in this bench")
    else:
        step, cold_hz, warm_hz = found["release"]
        out.value("bias_release_step", step)
        out.value("bias_release_delay_s", release_delay)
        figures |= {"bias_release_step_ppm": step * 1e6, "bias_release_delay_us": release_delay * 1e6}

    # pump
    if "wake" in found:
        out.comment("pump_wake_code_up_s_dn_s: code, delay of an equal-charge step after CP_EN, up and down")
        for code, (up, down) in sorted(found["wake"].items()):
            out.row("pump_wake_code_up_s_dn_s", code, up, down)
        figures |= {"pump_wake_max_ns": 1e9 * max(max(pair) for pair in found["wake"].values())}
    else:
        out.comment("no pump wake times: CP_EN is high from the start in this bench")
    out.comment("pump_code_vctrl_v_up_a_dn_a: code, VCTRL, current sourced with UP, current sunk with DN")
    for code, (volts, up_a, dn_a) in sorted(pump.items()):
        for v, up, down in zip(volts, up_a, dn_a):
            out.row("pump_code_vctrl_v_up_a_dn_a", code, v, up, down)

    # ring
    out.comment("vco_band_vctrl_v_freq_hz: band, VCTRL, frequency")
    for band, curve in sorted(tuning.items()):
        for v, hz in sorted(curve.items()):
            out.row("vco_band_vctrl_v_freq_hz", band, v, hz)
    return out.write(folder / "caylock.params"), figures


def title(mode):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    return (f"generated by benches/pll.py {mode} (signoff sim signoff/caylock.toml {mode} --corner {corner}) "
            f"at corner {corner} from the schematic")


# ------------------------------------------------------------------------------
# Phase step on the model
# ------------------------------------------------------------------------------
def step_errors(run, settled=loop.SETTLED_CYCLES):
    """Phase errors before and after the step from a model run's REF and FB edges."""
    errors = waveform.phase_errors(run["ref"], run["fb"], 1 / loop.FREF)
    if errors.size <= settled:
        raise waveform.MeasurementError(f"the model slipped before the step, after {errors.size} cycles")
    return errors[:settled], errors[settled:]


def check_step(before, after, step, what):
    if np.max(np.abs(before)) > loop.SETTLED_TOLERANCE:
        sys.exit(f"{what} was {np.max(np.abs(before)) * 1e12:.1f} ps out of phase before the step")
    if abs(after[0] - before[-1] - step) > loop.STEP_TOLERANCE:
        sys.exit(f"the step moved {what}'s phase error by {(after[0] - before[-1]) * 1e12:.1f} ps, not {step * 1e12:.0f} ps")


def model_first_edge(folder, image, parameter_file, band, code, preset, name, freq_scale=1.0):
    """First FB edge after reset and the ring's frequency from it, in an open-loop model run."""
    probe_stop = loop.RESET_RELEASE + 3.2 / loop.FREF
    opened = model.phase_step(folder, image, parameter_file, name, band, code, loop.NRATIO, probe_stop,
                              pump=False, freq_scale=freq_scale, clock=True, **preset)
    fb = opened["fb"][opened["fb"] > loop.RESET_RELEASE]
    if fb.size == 0:
        raise waveform.MeasurementError("the model's FB never rose after the reset was released")
    clock = opened["ck"][opened["ck"] >= fb[0]]
    if clock.size < 3:
        raise waveform.MeasurementError("the model's ring gave too few edges after the first FB")
    return float(fb[0]), (clock.size - 1) / (clock[-1] - clock[0]), opened["preset_v"]


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------
def model_bench(folder, header, netlist, supply):
    logic = model.logic_sources()
    release_delay = model.sequencer_delay(folder, logic)
    # the four faster and the four slower bands in two sweeps, beside the block runs
    fast, slow, pumped, filtered = spice.side_by_side(
        lambda: fine_sweep(folder, header, netlist, supply, vco.BANDS[:4], TUNING_VOLTS, "tuning_fast"),
        lambda: fine_sweep(folder, header, netlist, supply, vco.BANDS[4:], TUNING_VOLTS, "tuning_slow"),
        lambda: pump_blocks(folder, header, netlist, supply),
        lambda: filter_blocks(folder, header, netlist, supply, release_delay=release_delay))
    tuning = fast | slow
    target = loop.NRATIO * loop.FREF
    band = vco.pick_band(tuning, target)
    kvco = vco.trim_gain(tuning[band])
    code, clamped = loop.pump_code(kvco)
    found = pumped | filtered
    found |= preset_blocks(folder, header, netlist, supply, found["r1"],
                           (band, code, vco.voltage_for(tuning[band], target)))
    parameter_file, figures = write_parameters(folder, supply, tuning, title("model"), found, release_delay)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # cold start with the control logic
    image = model.compile_bench(folder, "cold_start", [*model.model_sources(), *logic,
                                                       model.MODEL / "tb_cold_start.sv"], "tb_cold_start")
    problems = []
    results = spice.side_by_side(*[lambda ratio=ratio: model.cold_start(folder, image, parameter_file, ratio,
                                                                        COLD_LIMIT, COLD_STEPS)
                                   for ratio in RATIOS])
    for ratio, result in zip(RATIOS, results):
        tag = f"n{ratio}"
        print(f"band_{tag} = {int(result['band'])}")
        print(f"icp_code_{tag} = {int(result['icp'])}")
        print(f"icp_clamped_{tag} = {int(result['clamp'])}")
        if result["outcome"] != "lock":
            problems.append(f"N = {ratio}: the cold start ended in {result['outcome']} (state {int(result['state'])}, "
                            f"reason {int(result['reason'])}) after {int(result['cycles'])} REF cycles")
            continue
        print(f"bw_mhz = {result['bw_hz'] / 1e6:.4f}")
        print(f"pm_deg = {result['pm_deg']:.3f}")
        print(f"pm_continuous_deg = {result['pm_continuous_deg']:.3f}")
        print(f"f3db_mhz = {result['f3db_hz'] / 1e6:.4f}")
        print(f"peaking_db = {result['peaking_db']:.3f}")
        print(f"cold_start_us = {result['cold_start_s'] * 1e6:.3f}")
        print(f"vlock_{tag}_v = {result['vlock_v']:.4f}")
        print(f"icp_{tag}_ua = {result['icp_a'] * 1e6:.3f}")
        print(f"kvco_{tag}_mhz_per_v = {result['kvco_hz_per_v'] / 1e6:.2f}")
        print(f"# N = {ratio}: band {int(result['band'])}, code {int(result['icp'])}, C07 {int(result['c07'])}, "
              f"C11 {int(result['c11'])}, lock at {result['vlock_v']:.3f} V", file=sys.stderr)

    # 2 ns step at N = 20 from the preset, both signs
    step_image = model.compile_bench(folder, "phase_step", [*model.model_sources(), model.MODEL / "tb_phase_step.sv"],
                                     "tb_phase_step")
    preset = {"preset_hz": target}
    first_fb, _, volts = model_first_edge(folder, step_image, parameter_file, band, code, preset, "model_open")
    for sign, name in ((1, "lead"), (-1, "lag")):
        edges = loop.reference_edges(first_fb, step=sign * loop.STEP)
        run = model.phase_step(folder, step_image, parameter_file, f"model_{name}", band, code, loop.NRATIO,
                               edges[-1] + 0.5 / loop.FREF, edges, **preset)
        before, after = step_errors(run)
        check_step(before, after, sign * loop.STEP, f"the model ({name})")
        np.savetxt(folder / f"model_{name}_phase_error.txt", np.concatenate([before, after]),
                   header=f"model phase error per REF cycle, s (FB lagging is positive); step after {before.size} cycles")
        print(f"lock_cycles_{name} = {waveform.lock_cycles(after, run['ref'].size - before.size)}")
        print(f"largest_late_error_{name}_ps = {np.max(np.abs(after[10:])) * 1e12:.1f}")
    print(f"step_band = {band}")
    print(f"step_icp_code = {code}")
    print(f"step_icp_clamped = {int(clamped)}")
    print(f"step_preset_vctrl = {volts:.4f}")

    if problems:
        sys.exit("; ".join(problems))


# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------
def transistor_loop(folder, header, netlist, supply, band, code, preset):
    """Open-loop probe for the first FB edge and the preset's frequency, then the closed loop in
    phase and a 2 ns step with REF leading."""
    period = 1 / loop.FREF
    probe_stop = loop.RESET_RELEASE + 3.2 * period
    spice.run(loop.deck(header, netlist, supply, band, code, preset, [], probe_stop, False), folder, "open")
    opened = spice.read_table(folder / "loop.txt")
    first_fb = loop.first_feedback_edge(opened, supply)
    hz = waveform.frequency(opened["time"], opened["v(ck)"], supply / 2, start=first_fb)

    edges = loop.reference_edges(first_fb - loop.EDGE / 2, cycles=CLOSED_CYCLES)
    stop = edges[-1] + 0.5 * period
    spice.run(loop.deck(header, netlist, supply, band, code, preset, edges, stop, True, supplies=True), folder,
              "closed")
    closed = spice.read_table(folder / "loop.txt")
    before, errors, lock, power, shares = loop.step_figures(closed, supply)

    # A width check that can't be read fails the bench once every other figure is printed.
    try:
        check = loop.width_figures(closed, supply)
    except waveform.MeasurementError as failure:
        check = str(failure)
    return {"first_fb": first_fb, "hz": hz, "edges": edges, "stop": stop, "before": before, "errors": errors,
            "lock": lock, "power": power, "shares": shares, "check": check}


def loop_blocks(folder, header, netlist, supply, preset):
    """The blocks that the model's phase step reads. FORCE stays low and the pump and ring are
    enabled from the start, so the force path, pump wake and bias filter are left out. The width
    check is measured for the model's detector, though the step does not read WIDE."""
    band, code, volts = preset
    found = filter_blocks(folder, header, netlist, supply, force=False)
    found["loop_c1"], found["loop_c2"] = blocks.loaded_filter(folder, header, netlist, supply, found["r1"],
                                                              band, code, volts)
    found["lag"] = blocks.ring_lag(folder, header, netlist, supply, band, volts)
    return found


def loop_bench(folder, header, netlist, supply):
    target = loop.NRATIO * loop.FREF
    band, preset, kvco, coarse = loop.find_preset(folder, header, netlist, supply)
    code, clamped = loop.pump_code(kvco)

    # transistor loop beside the model's block measurements at the same preset
    def fine_and_pump():
        fine = fine_sweep(folder, header, netlist, supply, [band], TUNING_VOLTS, "tuning")[band]
        return fine, pump_blocks(folder, header, netlist, supply, wake=False)

    transistors, (fine, pumped), found = spice.side_by_side(
        lambda: transistor_loop(folder, header, netlist, supply, band, code, preset),
        fine_and_pump,
        lambda: loop_blocks(folder, header, netlist, supply, (band, code, preset)))
    first_fb, hz, edges, stop = (transistors[name] for name in ("first_fb", "hz", "edges", "stop"))
    before, errors, lock, power = (transistors[name] for name in ("before", "errors", "lock", "power"))
    preset_error = 100 * (hz / target - 1)
    np.savetxt(folder / "phase_error.txt", np.concatenate([before, errors]),
               header=f"phase error per REF cycle, s (FB lagging is positive); step after {before.size} cycles")
    check_step(before, errors, loop.STEP, "the loop")

    print(f"lock_cycles = {lock}")
    print(f"power_mw = {power * 1e3:.3f}")
    for block, share in transistors["shares"].items():
        print(f"power_{block}_mw = {share * 1e3:.5g}")
    print(f"preset_error_pct = {preset_error:.4f}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl = {preset:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_code = {code}")
    print(f"icp_clamped = {int(clamped)}")
    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"largest_late_error_ps = {np.max(np.abs(errors[10:])) * 1e12:.1f}")
    check = transistors["check"]
    if isinstance(check, dict):
        print(f"wide_locked_cycles = {check['wide']}")
        print(f"wide_judged_cycles = {check['judged']}")
        print(f"act_locked_ps = {check['act_widest'] * 1e12:.1f}")
        print(f"wide_at_step = {int(check['wide_at_step'])}")

    # model at this corner's parameters: the picked band finely, the others from the coarse sweep
    tuning = {b: dict(curve) for b, curve in coarse.items()}
    tuning[band] = fine
    parameter_file, figures = write_parameters(folder, supply, tuning, title("loop"), pumped | found)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # model, same preset, band and code; its ring corrected to the deck's open-loop frequency
    image = model.compile_bench(folder, "phase_step", [*model.model_sources(), model.MODEL / "tb_phase_step.sv"],
                                "tb_phase_step")
    start = {"preset": preset}
    _, model_hz, _ = model_first_edge(folder, image, parameter_file, band, code, start, "model_open")
    correction = hz / model_hz
    model_fb, _, _ = model_first_edge(folder, image, parameter_file, band, code, start, "model_open_corrected",
                                      correction)
    shift = model_fb - first_fb
    run = model.phase_step(folder, image, parameter_file, "model_step", band, code, loop.NRATIO,
                           stop + shift, edges + loop.EDGE / 2 + shift, freq_scale=correction, **start)
    model_before, model_errors = step_errors(run)
    check_step(model_before, model_errors, loop.STEP, "the model")
    np.savetxt(folder / "model_phase_error.txt", np.concatenate([model_before, model_errors]),
               header=f"model phase error per REF cycle, s (FB lagging is positive); step after {model_before.size} cycles")
    compared = min(COMPARED_CYCLES, errors.size, model_errors.size)
    if compared < COMPARED_CYCLES:
        sys.exit(f"only {compared} cycles after the step to compare, not {COMPARED_CYCLES}")
    difference = model_errors[:compared] - errors[:compared]
    print(f"model_freq_correction_pct = {100 * (correction - 1):.4f}")
    print(f"model_fb_shift_ns = {shift * 1e9:.3f}")
    print(f"model_lock_cycles = {waveform.lock_cycles(model_errors, run['ref'].size - model_before.size)}")
    print(f"model_error_pct = {100 * np.max(np.abs(difference)) / loop.STEP:.2f}")
    print(f"# largest difference at cycle {int(np.argmax(np.abs(difference))) + 1}: "
          f"model {model_errors[np.argmax(np.abs(difference))] * 1e12:.1f} ps, "
          f"transistors {errors[np.argmax(np.abs(difference))] * 1e12:.1f} ps", file=sys.stderr)
    if not isinstance(check, dict):
        sys.exit(f"the width check in the closed loop could not be read: {check}")


# ------------------------------------------------------------------------------
# Pump bench
# ------------------------------------------------------------------------------
def print_trim(settings):
    for ratio, setting in settings.items():
        print(f"band_n{ratio} = {setting['band']}")
        print(f"icp_code_n{ratio} = {setting['code']}")
        print(f"icp_clamped_n{ratio} = {int(setting['clamped'])}")
        print(f"kvco_secant_n{ratio}_mhz_per_v = {setting['kvco'] / 1e6:.2f}")


def print_offsets(name, conditions, results):
    for (ratio, volts), result in zip(conditions, results):
        print(f"{name}_n{ratio}_{round(volts * 1000)}mv_signed_ps = {result['offset'] * 1e12:.2f}")
    for result in results:
        print(f"{name}_ps = {abs(result['offset']) * 1e12:.2f}")


def pump_bench(folder, header, netlist, supply):
    settings = pump.trim(folder, header, netlist, supply)
    print_trim(settings)
    conditions = [(ratio, volts) for ratio in pump.RATIOS for volts in pump.HOLD_VOLTS]
    codes = [(settings[ratio]["code"], volts) for ratio, volts in conditions]

    # A sample run gives the spe row and the nominal run of the same corner gives the systematic
    # error, so the systematic deck is not repeated in every sample.
    if pump.mismatch_on(header.read_text()):
        print_offsets("spe", conditions, pump.static_phase_errors(folder, header, netlist, supply, codes))
    else:
        systematic = pump.static_phase_errors(folder, header, netlist, supply, codes, "spe_systematic")
        print_offsets("spe_systematic", conditions, systematic)


# ------------------------------------------------------------------------------
# Spur bench
# ------------------------------------------------------------------------------
def spur_bench(folder, header, netlist, supply):
    settings = pump.trim(folder, header, netlist, supply)
    print_trim(settings)
    gains = pump.local_gain(folder, header, netlist, supply, settings)

    # the ratios side by side, each with its two free runs side by side
    def spur_at(ratio):
        setting, (volts, gain) = settings[ratio], gains[ratio]
        return lambda: pump.spur(folder, header, netlist, supply, setting["band"], setting["code"], volts, gain,
                                 f"n{ratio}")

    results = spice.side_by_side(*[spur_at(ratio) for ratio in settings])
    for ratio, result in zip(settings, results):
        volts, gain = gains[ratio]
        print(f"vlock_n{ratio}_v = {volts:.4f}")
        print(f"kvco_n{ratio}_mhz_per_v = {gain / 1e6:.2f}")
        print(f"offset_held_n{ratio}_ps = {result['held'] * 1e12:.2f}")
        print(f"offset_n{ratio}_ps = {result['offset'] * 1e12:.2f}")
        print(f"ripple_n{ratio}_uv = {result['amplitude'] * 1e6:.3f}")
        print(f"drift_held_offset_n{ratio}_uv = {result['drift'] * 1e6:.3f}")
        print(f"settled_cycle_n{ratio} = {result['settled']}")
        print(f"spur_n{ratio}_dbc = {result['dbc']:.2f}")
        print(f"spur_dbc = {result['dbc']:.2f}")


def main():
    benches = {"model": model_bench, "loop": loop_bench, "pump": pump_bench, "spur": spur_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit("usage: pll.py model|loop|pump|spur")
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    benches[sys.argv[1]](folder, header, netlist, supply)


if __name__ == "__main__":
    main()
