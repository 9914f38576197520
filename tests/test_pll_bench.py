# ------------------------------------------------------------------------------
# test_pll_bench.py    tuning points of the model and loop benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from pllbench import vco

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
def test_fine_sweep_warms_on_the_first_point(monkeypatch, given):
    taken = {}

    def sweep(folder, header, netlist, points, supply, name, **timing):
        taken["points"], taken["timing"] = points, timing
        return {}

    monkeypatch.setattr(pll.vco, "sweep", sweep)
    pll.fine_sweep("folder", "header", "netlist", 1.8, [2, 3], given, "tuning")
    points = taken["points"]
    assert points[:pll.TUNING_WARM + 1] == [(2, 0.5)] * (pll.TUNING_WARM + 1)
    assert points[pll.TUNING_WARM:] == [(2, 0.5), (2, 0.9), (2, 1.3), (3, 1.3), (3, 0.9), (3, 0.5)]
    assert taken["timing"] == {"dwell": pll.TUNING_DWELL, "settle": pll.TUNING_SETTLE, "max_step": pll.TUNING_STEP}


def test_tuning_points_are_held_past_the_creep_and_read_after_settling():
    assert pll.TUNING_WARM * pll.TUNING_DWELL == pytest.approx(0.72e-6)
    assert pll.TUNING_SETTLE >= 10e-9
    assert pll.TUNING_DWELL - pll.TUNING_SETTLE >= 10e-9
