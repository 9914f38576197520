# ------------------------------------------------------------------------------
# test_chain_noise.py    control chain noise readout and ring slopes
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from noise import chain
from pllbench.waveform import MeasurementError

GENERATOR = Path(__file__).parent / "cases" / "make_chain_noise_cases.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("make_chain_noise_cases", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = tmp_path_factory.mktemp("chain_noise")
    module.write(folder)
    return folder


def test_device_powers_and_gain_from_a_raw_file(cases):
    grid, gain, devices = chain.device_noise(chain.read_raw(cases / "chain_noise_ok.raw"))
    assert np.allclose(grid, [1e5, 1e6])
    assert np.allclose(gain, [1e-2, 4e-3])
    assert sorted(devices) == ["xvco.xfixed", "xvco.xinv_n1", "xvco.xrfilt1"]
    assert np.allclose(devices["xvco.xfixed"], [4e-12, 1e-12])
    assert np.allclose(devices["xvco.xrfilt1"], [1.1e-13, 1.1e-13])


@pytest.mark.parametrize("name", ["chain_noise_garbled.raw", "chain_noise_short.raw", "chain_noise_missing.raw"])
def test_bad_noise_output_fails(cases, name):
    with pytest.raises(MeasurementError):
        chain.read_raw(cases / name)


def test_missed_device_fails(cases):
    columns = chain.read_raw(cases / "chain_noise_ok.raw")
    del columns["onoise.m.xvco.xinv_n1.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(MeasurementError):
        chain.device_noise(columns)


def test_missing_total_fails(cases):
    columns = chain.read_raw(cases / "chain_noise_ok.raw")
    del columns["onoise_spectrum"]
    with pytest.raises(MeasurementError):
        chain.device_noise(columns)


def test_gate_weights_known_answer():
    per_pgate, per_ngate = -2.6e9, 0.8e9
    base = (1.0e9, 1.06, 0.88)
    moves = [(-0.010, 0.012), (0.0002, 0.006)]
    slots = [base] + [(base[0] + per_pgate * dp + per_ngate * dn, base[1] + dp, base[2] + dn) for dp, dn in moves]
    assert np.allclose(chain.gate_weights(slots), (per_pgate, per_ngate))
    assert np.allclose(chain.gate_weights([slots[0], slots[2], slots[1]]), (per_pgate, per_ngate))


def test_gate_steps_that_move_alike_fail():
    slots = [(1.0e9, 1.06, 0.88), (1.01e9, 1.05, 0.89), (1.02e9, 1.04, 0.90)]
    with pytest.raises(MeasurementError):
        chain.gate_weights(slots)


@pytest.mark.parametrize("freqs", [[], [1e5, -1e6], [np.nan]])
def test_bad_frequencies_fail(freqs, tmp_path):
    with pytest.raises(MeasurementError):
        chain.vctrl_noise(tmp_path, "header.sp", "netlist.sp", 1.8, 2, 0.9, freqs)


def test_nearest_band_in_both_orders():
    table = {2: {0.9: 0.97e9}, 3: {0.9: 1.04e9}, 1: {0.9: 1.2e9}}
    assert chain.nearest_band(table, 1.0e9, 0.9) == 2
    assert chain.nearest_band({3: {0.9: 0.97e9}, 2: {0.9: 1.04e9}}, 1.0e9, 0.9) == 3
    with pytest.raises(MeasurementError):
        chain.nearest_band({2: {0.7: 1e9}}, 1.0e9, 0.9)


def test_secant_step_and_its_limits():
    slope = {"f0": 0.98e9, "kvco": 400e6}
    assert chain.secant_volts(slope, 0.9, 1.0e9, 0.5, 1.3) == pytest.approx(0.95)
    assert chain.secant_volts({"f0": 1.02e9, "kvco": 400e6}, 0.9, 1.0e9, 0.5, 1.3) == pytest.approx(0.85)
    with pytest.raises(MeasurementError):
        chain.secant_volts({"f0": 0.7e9, "kvco": 400e6}, 0.9, 1.0e9, 0.5, 1.3)
    with pytest.raises(MeasurementError):
        chain.secant_volts({"f0": 0.98e9, "kvco": -400e6}, 0.9, 1.0e9, 0.5, 1.3)
