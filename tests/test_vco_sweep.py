# ------------------------------------------------------------------------------
# test_vco_sweep.py    slot timing and reading of the ring's tuning sweep
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pllbench import spice, vco
from pllbench.waveform import MeasurementError

VDD = 1.8


def clock(slots, start, dwell, settle, early=1.5, step=2e-12):
    """A square wave at each slot's frequency after `settle`, and at `early` times it before,
    with the first slot's frequency from zero to start."""
    time = np.arange(0.0, start + len(slots) * dwell, step)
    hz = np.full(time.size, slots[0])
    for index, value in enumerate(slots):
        begin = start + index * dwell
        hz[(time >= begin) & (time < begin + settle)] = early * value
        hz[(time >= begin + settle) & (time < begin + dwell)] = value
    phase = np.concatenate(([0.0], np.cumsum(hz[:-1] * step)))
    return time, np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0)


def fake_run(time, value):
    def run(deck, folder, name):
        rows = "\n".join(f"{t:.6e} {v:g}" for t, v in zip(time, value))
        (folder / "sweep.txt").write_text("time v(ck)\n" + rows + "\n")
        return ""
    return run


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("slots", [[0.6e9, 1.2e9, 0.9e9], [1.2e9, 0.6e9, 0.9e9]])
def test_each_point_is_read_after_its_settle(tmp_path, monkeypatch, slots):
    points = [(0, 0.5), (0, 0.9), (1, 0.9)]
    monkeypatch.setattr(spice, "run", fake_run(*clock(slots, vco.START, vco.DWELL, vco.SETTLE)))
    table = vco.sweep(tmp_path, "header", "netlist", points, VDD)
    read = [table[band][volts] for band, volts in points]
    assert read == pytest.approx(slots, rel=2e-3)


def test_the_reading_follows_the_given_dwell_and_settle(tmp_path, monkeypatch):
    slots, dwell, settle = [0.8e9, 1.0e9], 30e-9, 15e-9
    monkeypatch.setattr(spice, "run", fake_run(*clock(slots, vco.START, dwell, settle)))
    table = vco.sweep(tmp_path, "header", "netlist", [(0, 0.5), (0, 0.9)], VDD, dwell=dwell, settle=settle)
    assert [table[0][0.5], table[0][0.9]] == pytest.approx(slots, rel=2e-3)


def test_the_deck_stops_at_the_end_of_the_last_slot():
    deck = vco.sweep_deck("header", "netlist", [(0, 0.5)] * 4, VDD, dwell=20e-9, max_step=10e-12)
    stop = [line for line in deck.splitlines() if line.startswith("tran")][0].split()[2]
    assert float(stop) == pytest.approx(vco.START + 4 * 20e-9)


def test_settle_leaves_a_window_to_read():
    assert 0 < vco.SETTLE < vco.DWELL
    assert vco.DWELL - vco.SETTLE >= 10e-9


def test_a_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "")
    with pytest.raises(MeasurementError):
        vco.sweep(tmp_path, "header", "netlist", [(0, 0.5)], VDD)


def test_a_clock_that_stops_fails(tmp_path, monkeypatch):
    time, value = clock([1.0e9], vco.START, vco.DWELL, vco.SETTLE)
    value[time > vco.START] = 0.0
    monkeypatch.setattr(spice, "run", fake_run(time, value))
    with pytest.raises(MeasurementError):
        vco.sweep(tmp_path, "header", "netlist", [(0, 0.5)], VDD)


@pytest.mark.parametrize("supplies", [None, [1.8, 1.83, 1.8]])
def test_the_ring_starts_enabled_with_its_nodes_low(supplies):
    deck = vco.sweep_deck("header", "netlist", [(0, 0.5)] * 3, VDD, supplies=supplies).splitlines()
    assert vco.RING_START in deck
    assert [f"v(xvco.ring{node}) = 0" in vco.RING_START for node in (1, 2, 3)] == [True] * 3
    enable = [line for line in deck if line.startswith("ven en_src")][0]
    supply = [line for line in deck if line.startswith("vdd vdd")][0]
    assert enable.split(None, 3)[3] == supply.split(None, 3)[3]
