# ------------------------------------------------------------------------------
# test_width.py    width check thresholds, toggles and figures
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pllbench import spice, width
from pllbench.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD   = 1.8
RESET = 200e-12
STEP  = 1e-12


def table(offsets, ref_tau, fb_tau, reset=RESET, enabled_wide=True, stuck=None):
    """Columns of a run of the deck: UP, DN and ACT of an ideal detector, and a WIDE that reads 1
    once the pulse is longer than the threshold of its sign, ref_tau when REF leads.

    stuck holds WIDE at that level after the EN cycles.
    """
    offsets = [0.0] * width.EN_CYCLES + list(offsets)
    time = np.arange(0.0, len(offsets) * width.CYCLE, STEP)
    up, dn, act = (np.zeros_like(time) for _ in range(3))
    wide = np.full_like(time, VDD if enabled_wide else 0.0)
    for index, offset in enumerate(offsets):
        ref = index * width.CYCLE + width.EDGE_AT
        fb = ref + offset
        end = max(ref, fb) + reset
        up += VDD * ((time >= ref) & (time < end))
        dn += VDD * ((time >= fb) & (time < end))
        act += VDD * ((time >= min(ref, fb)) & (time < end))
        if index >= width.EN_CYCLES:
            tau = ref_tau if offset > 0 else fb_tau
            level = stuck if stuck is not None else float(end - min(ref, fb) > tau)
            wide[time >= min(ref, fb) + tau] = VDD * level
    return {"time": time, "v(up)": up, "v(dn)": dn, "v(act)": act, "v(wide)": wide}


def fake_runs(monkeypatch, ref_lead, fb_lead, **options):
    """measure with each deck replaced by an ideal detector whose thresholds are ref_lead and fb_lead."""
    runs = []

    def run(folder, header, netlist, vdd, offsets, name):
        runs.append(list(offsets))
        data = table(offsets, ref_lead + RESET, fb_lead + RESET, **options)
        return width.cycles(data, offsets, vdd)

    monkeypatch.setattr(width, "_run", run)
    monkeypatch.setattr(width, "_pulses", lambda *arguments: [1, 0, 1, 0])
    return runs


# ------------------------------------------------------------------------------
# Whole measurement on an ideal detector
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ref_lead, fb_lead", [(0.723e-9, 0.948e-9), (0.948e-9, 0.723e-9)])
def test_thresholds_of_both_signs_in_both_orders(monkeypatch, ref_lead, fb_lead):
    runs = fake_runs(monkeypatch, ref_lead, fb_lead)
    found = width.measure(Path("."), None, None, VDD)
    assert len(runs) == 2
    assert found["ref_lead_s"] == pytest.approx(ref_lead, abs=width.FINE_STEP / 2)
    assert found["fb_lead_s"] == pytest.approx(fb_lead, abs=width.FINE_STEP / 2)
    assert found["act_ref_lead_s"] == pytest.approx(ref_lead + RESET, abs=width.FINE_STEP / 2 + 2 * STEP)
    assert found["act_threshold_s"] == pytest.approx((ref_lead + fb_lead) / 2 + RESET, abs=width.FINE_STEP / 2 + 2 * STEP)
    assert found["reset_delay_s"] == pytest.approx(RESET, abs=2 * STEP)
    assert found["narrow_after_wide"] and found["wide_after_narrow"] and found["enabled_wide"]

    figures = width.figures(found)
    assert figures["lead_min_ns"] == pytest.approx(min(ref_lead, fb_lead) * 1e9, abs=0.005)
    assert figures["lead_max_ns"] == pytest.approx(max(ref_lead, fb_lead) * 1e9, abs=0.005)
    assert figures["ref_lead_ns"] == pytest.approx(ref_lead * 1e9, abs=0.005)
    assert figures["toggle_errors"] == 0 and figures["enable_errors"] == 0 and figures["narrow_errors"] == 0


def test_fine_run_steps_across_each_coarse_change(monkeypatch):
    runs = fake_runs(monkeypatch, 0.723e-9, 0.948e-9)
    width.measure(Path("."), None, None, VDD)
    fine = np.array(runs[1])
    assert np.allclose(fine[fine > 0], np.linspace(0.7e-9, 0.8e-9, 11))
    assert np.allclose(-fine[fine < 0], np.linspace(0.9e-9, 1.0e-9, 11))


def test_stuck_wide_fails_the_sweep(monkeypatch):
    fake_runs(monkeypatch, 0.7e-9, 0.7e-9, stuck=1.0)
    with pytest.raises(MeasurementError, match="bracket"):
        width.measure(Path("."), None, None, VDD)


def test_threshold_beyond_the_sweep_fails(monkeypatch):
    fake_runs(monkeypatch, 0.7e-9, 2.5e-9)
    with pytest.raises(MeasurementError, match="bracket"):
        width.measure(Path("."), None, None, VDD)


# ------------------------------------------------------------------------------
# Toggles and figures
# ------------------------------------------------------------------------------
def test_toggles_of_a_working_check():
    reads = [0, 1, 0, 1, 0, 1, 1, 0]
    assert width.toggles(width.TOGGLES, reads) == (True, True)


def test_toggles_of_a_check_that_holds_its_level():
    assert width.toggles(width.TOGGLES, [1] * 8) == (False, True)
    assert width.toggles(width.TOGGLES, [0] * 8) == (True, False)


def test_toggle_errors_count_each_failed_check():
    found = {"ref_lead_s": 0.7e-9, "fb_lead_s": 0.8e-9, "act_threshold_s": 0.9e-9, "act_ref_lead_s": 0.9e-9,
             "act_fb_lead_s": 0.9e-9, "reset_delay_s": 0.2e-9, "enabled_wide": False, "narrow_errors": 0}
    assert width.figures(found | {"narrow_after_wide": False, "wide_after_narrow": True})["toggle_errors"] == 1
    assert width.figures(found | {"narrow_after_wide": False, "wide_after_narrow": False})["toggle_errors"] == 2
    assert width.figures(found | {"narrow_after_wide": True, "wide_after_narrow": True})["enable_errors"] == 1


def test_narrow_pulses_that_clear_wide():
    assert width.narrow_errors(width.PULSES, [1, 0, 1, 0]) == 0


@pytest.mark.parametrize("reads, errors", [([1, 1, 1, 1], 2), ([1, 0, 1, 1], 1), ([0, 0, 0, 0], 2), ([1, 0, 0, 0], 1)])
def test_narrow_pulses_that_leave_wide_or_follow_a_low_wide_count(reads, errors):
    assert width.narrow_errors(width.PULSES, reads) == errors


def test_narrow_pulses_need_a_wide_one_before():
    with pytest.raises(MeasurementError):
        width.narrow_errors([width.NARROW, 2e-9, 2e-9], [0, 1, 1])


def test_toggles_need_both_patterns():
    with pytest.raises(MeasurementError):
        width.toggles([0.0, 0.0, 1e-9, 2e-9], [0, 0, 1, 1])


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
def test_cycles_read_wide_and_act_of_each_pulse():
    offsets = [0.3e-9, -1.2e-9]
    data = table(offsets, 0.9e-9, 0.9e-9)
    found = width.cycles(data, offsets, VDD)
    assert list(found["wide"]) == [0, 1]
    assert np.allclose(found["act"], [0.5e-9, 1.4e-9], atol=2 * STEP)
    assert np.allclose(found["up"], [0.5e-9, 0.2e-9], atol=2 * STEP)
    assert np.allclose(found["dn"], [0.2e-9, 1.4e-9], atol=2 * STEP)
    assert found["enabled_wide"] == 1


def test_wide_low_while_en_is_low_is_reported():
    offsets = [0.3e-9, 1.5e-9]
    assert width.cycles(table(offsets, 0.9e-9, 0.9e-9, enabled_wide=False), offsets, VDD)["enabled_wide"] == 0


def test_wide_between_levels_fails():
    offsets = [0.3e-9, 1.5e-9]
    with pytest.raises(MeasurementError, match="WIDE reads"):
        width.cycles(table(offsets, 0.9e-9, 0.9e-9, stuck=0.5), offsets, VDD)


def test_a_run_shorter_than_its_cycles_fails():
    offsets = [0.3e-9, 1.5e-9]
    data = table(offsets, 0.9e-9, 0.9e-9)
    keep = data["time"] < 30e-9
    with pytest.raises(MeasurementError):
        width.cycles({name: column[keep] for name, column in data.items()}, offsets, VDD)


def test_a_table_without_act_fails():
    offsets = [0.3e-9, 1.5e-9]
    data = table(offsets, 0.9e-9, 0.9e-9)
    del data["v(act)"]
    with pytest.raises(MeasurementError, match="v\\(act\\)"):
        width.cycles(data, offsets, VDD)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasurementError):
        spice.read_table(tmp_path / "width_coarse.txt")
    with pytest.raises(MeasurementError):
        spice.read_table(CASES / "width_garbled.txt")


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
def test_bracket_of_a_sweep():
    sizes = np.arange(1, 11) * 0.1e-9
    assert width.bracket(sizes, [0] * 6 + [1] * 4) == pytest.approx((0.6e-9, 0.7e-9))
    assert width.bracket(-sizes, [0] * 3 + [1] * 7) == pytest.approx((0.3e-9, 0.4e-9))


@pytest.mark.parametrize("reads", [[0] * 10, [1] * 10, [0, 0, 1, 0, 1, 1, 1, 1, 1, 1]])
def test_bracket_refuses_a_sweep_without_one_change(reads):
    with pytest.raises(MeasurementError):
        width.bracket(np.arange(1, 11) * 0.1e-9, reads)


def test_bracket_refuses_offsets_out_of_order():
    with pytest.raises(MeasurementError):
        width.bracket([0.2e-9, 0.1e-9, 0.3e-9], [0, 0, 1])


def test_fine_steps_include_both_ends():
    assert np.allclose(width.fine(0.6e-9, 0.7e-9), np.linspace(0.6e-9, 0.7e-9, 11))
    with pytest.raises(MeasurementError):
        width.fine(0.6e-9, 0.605e-9)


# ------------------------------------------------------------------------------
# ACT threshold from a source, as the model and loop benches read it
# ------------------------------------------------------------------------------
def source_table(widths, tau, stretch=0.0, stuck=None):
    """Columns of a run of the pulse deck: each ACT pulse stretched by stretch at ACT, and a WIDE
    that reads 1 after a pulse longer than tau at ACT. stuck holds WIDE at that level."""
    starts, rises, _ = width.edges(widths)
    time = np.arange(0.0, starts[-1] + width.CYCLE, STEP)
    act = np.zeros_like(time)
    wide = np.full_like(time, VDD)
    for rise, length in zip(rises, widths):
        act += VDD * ((time >= rise) & (time < rise + length + stretch))
        level = stuck if stuck is not None else float(length + stretch > tau)
        wide[time >= rise + length + stretch + 1e-9] = VDD * level
    return {"time": time, "v(act)": act, "v(wide)": wide}


def fake_source_runs(monkeypatch, tau, **options):
    runs = []

    def run(folder, header, netlist, vdd, widths, name):
        runs.append(list(widths))
        return width.source_cycles(source_table(widths, tau, **options), widths, vdd)

    monkeypatch.setattr(width, "_source_run", run)
    return runs


@pytest.mark.parametrize("tau", [0.613e-9, 1.237e-9])
def test_act_threshold_of_a_source_sweep(monkeypatch, tau):
    runs = fake_source_runs(monkeypatch, tau)
    assert width.act_threshold(Path("."), None, None, VDD) == pytest.approx(tau, abs=width.FINE_STEP / 2 + 2 * STEP)
    assert len(runs) == 2
    assert np.allclose(runs[1], width.fine(np.floor(tau / 1e-10) * 1e-10, np.ceil(tau / 1e-10) * 1e-10))


def test_act_threshold_reads_the_width_at_act_not_at_the_source(monkeypatch):
    fake_source_runs(monkeypatch, 0.853e-9, stretch=50e-12)
    assert width.act_threshold(Path("."), None, None, VDD) == pytest.approx(0.853e-9, abs=width.FINE_STEP / 2 + 2 * STEP)


@pytest.mark.parametrize("options", [{"tau": 2.5e-9}, {"tau": 0.05e-9}, {"tau": 0.85e-9, "stuck": 1.0}])
def test_act_threshold_outside_the_sweep_or_stuck_fails(monkeypatch, options):
    fake_source_runs(monkeypatch, **options)
    with pytest.raises(MeasurementError):
        width.act_threshold(Path("."), None, None, VDD)


def test_source_table_without_wide_fails():
    widths = [0.5e-9, 1.0e-9]
    data = source_table(widths, 0.8e-9)
    del data["v(wide)"]
    with pytest.raises(MeasurementError, match="v\\(wide\\)"):
        width.source_cycles(data, widths, VDD)
