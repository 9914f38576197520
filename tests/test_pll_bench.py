# ------------------------------------------------------------------------------
# test_pll_bench.py    tuning points and parameter file of the PLL benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from pllbench import params, vco

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pll  # noqa: E402


def test_tuning_points_hold_every_voltage_that_is_read_directly():
    volts = np.array(pll.TUNING_VOLTS)
    assert np.all(np.diff(volts) > 0)
    for needed in (vco.VCTRL_LOW, 0.7, vco.VCTRL_MID, 1.1, vco.VCTRL_HIGH):
        assert np.any(np.isclose(volts, needed)), needed


def test_tuning_points_cover_the_control_range_in_tenths():
    volts = np.array(pll.TUNING_VOLTS)
    assert volts[0] == pytest.approx(vco.VCTRL_LOW) and volts[-1] == pytest.approx(vco.VCTRL_HIGH)
    assert np.allclose(np.diff(volts), 0.1)


@pytest.mark.parametrize("given", [[1.3, 0.5, 0.9], [0.5, 0.9, 1.3]])
def test_fine_sweep_steps_through_each_band_in_turn(monkeypatch, given):
    taken = {}

    def sweep(folder, header, netlist, points, supply, name, **timing):
        taken["points"], taken["timing"] = points, timing
        return {}

    monkeypatch.setattr(pll.vco, "sweep", sweep)
    pll.fine_sweep("folder", "header", "netlist", 1.8, [2, 3], given, "tuning")
    assert taken["points"] == [(2, 0.5), (2, 0.9), (2, 1.3), (3, 1.3), (3, 0.9), (3, 0.5)]
    assert taken["timing"] == {"dwell": pll.TUNING_DWELL, "settle": pll.TUNING_SETTLE, "max_step": pll.TUNING_STEP}


def test_tuning_points_are_read_after_settling():
    assert pll.TUNING_SETTLE >= 10e-9
    assert pll.TUNING_DWELL - pll.TUNING_SETTLE >= 10e-9


def measured(force):
    found = {"r1": 15e3, "c1": 54e-12, "c2": 0.5e-12, "loop_c1": 55e-12, "loop_c2": 1.2e-12, "reset": 250e-12,
             "width": 0.85e-9,
             "lag": 1.3e-9, "pump": {code: (np.array([0.0, 0.9, 1.8]), np.full(3, 1e-5 * code), np.full(3, 1e-5 * code))
                                     for code in range(16)}}
    if force:
        found |= {"force": {"tau": 70e-9, "limit_up": 1.2e-4, "limit_dn": 1.1e-4, "release_vctrl": 3e-4,
                            "release_vc1": 4e-4, "sequencer_error": 1e-5, "overshoot": 0.0},
                  "bias_tau": 3e-6, "taps": [0.3, 0.4, 0.5, 0.6, 0.7],
                  "wake": {code: (1e-7 * code, 2e-7 * code) for code in range(1, 16)}}
    return found


@pytest.mark.parametrize("force", [True, False])
def test_parameter_file_holds_the_force_path_and_wake_only_when_measured(tmp_path, force):
    path, figures = pll.write_parameters(tmp_path, 1.8, {0: {0.5: 8e8, 0.9: 9e8, 1.3: 1e9}}, "test", measured(force))
    values, rows = params.read(path.read_text())
    assert values["vco_lag_s"] == pytest.approx(1.3e-9)
    assert figures["ring_lag_ns"] == pytest.approx(1.3)
    assert values["pfd_width_threshold_s"] == pytest.approx(0.85e-9)
    assert values["pfd_reset_delay_s"] == pytest.approx(250e-12)
    assert figures["width_threshold_ns"] == pytest.approx(0.85)
    assert ("force_tau_s" in values) == force and ("bias_filter_tau_s" in values) == force
    assert ("force_fsel_ratio" in rows) == force and ("pump_wake_code_up_s_dn_s" in rows) == force
    assert len(rows["pump_code_vctrl_v_up_a_dn_a"]) == 48
    if force:
        assert figures["pump_wake_max_ns"] == pytest.approx(3000)
        assert values["force_limit_dn_a"] == pytest.approx(1.1e-4)


def test_closed_run_covers_the_compared_cycles():
    assert pll.CLOSED_CYCLES >= pll.COMPARED_CYCLES
    edges = pll.loop.reference_edges(100e-9, cycles=pll.CLOSED_CYCLES)
    assert edges.size == pll.loop.SETTLED_CYCLES + pll.COMPARED_CYCLES
