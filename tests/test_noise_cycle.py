# ------------------------------------------------------------------------------
# test_noise_cycle.py    ring device noise split and readout
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from noise import cycle, switching
from pllbench.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQS = np.array([1e4, 1e5, 1e6, 1e7])
WIDE  = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])


# ------------------------------------------------------------------------------
# White and flicker split
# ------------------------------------------------------------------------------
def test_known_spectrum_splits_into_its_two_parts():
    white, flicker = 2e-24, 3e-18
    part = flicker / WIDE
    found = cycle.split(WIDE, white + part, part)
    assert found[0] == pytest.approx(white, rel=1e-6)
    assert found[1] == pytest.approx(flicker, rel=1e-6)


def test_white_is_read_at_the_carrier_and_flicker_near_the_bandwidth():
    # a capacitively coupled white part rises as f^2 and counts at 1 GHz
    coupled = 1e-44 * WIDE ** 2
    white, flicker = cycle.split(WIDE, coupled, np.zeros_like(WIDE))
    assert white == pytest.approx(1e-26, rel=1e-6)
    assert flicker == 0.0
    # an f^-0.85 flicker gives its coefficient at the middle of 100 kHz to 10 MHz
    part = 1e-17 * (WIDE / 1e6) ** -0.85 / WIDE
    _, flicker = cycle.split(WIDE, part + 1e-25, part)
    assert flicker == pytest.approx(1e-17, rel=1e-6)


@pytest.mark.parametrize("total, part", [
    ([1e-20, np.nan, 1e-22, 1e-23, 1e-24, 1e-24], np.zeros(6)),
    ([1e-20, -1e-21, 1e-22, 1e-23, 1e-24, 1e-24], np.zeros(6)),
    ([1e-20, 1e-21, 1e-22], np.zeros(3)),
    ([1e-24] * 6, [2e-24] * 6),
])
def test_garbled_spectra_fail(total, part):
    with pytest.raises(MeasurementError):
        cycle.split(WIDE, total, part)


# ------------------------------------------------------------------------------
# .noise output
# ------------------------------------------------------------------------------
def test_ring_devices_are_read_and_chain_devices_left_to_the_chain():
    found = cycle.read_point(CASES / "cycle_point_ok.txt", FREQS, sense=1.0)
    assert sorted(found) == ["xvco.xinv_n1", "xvco.xstarve_p1"]
    # no .1overf column: the whole density is white, read at the top frequency
    white, flicker = found["xvco.xinv_n1"]
    assert white == pytest.approx(1.2e-19, rel=1e-3)
    assert flicker == 0.0


def test_device_names_come_from_whole_device_vectors_only():
    assert cycle.device_name("onoise.m.xvco.xinv_n1.msky130_fd_pr__nfet_01v8") == "xvco.xinv_n1"
    assert cycle.device_name("onoise.m.xvco.xinv_n1.msky130_fd_pr__nfet_01v8.1overf") is None
    assert cycle.device_name("onoise_spectrum") is None
    assert cycle.RING_DEVICE.match("xvco.xstarve_n2")
    assert not cycle.RING_DEVICE.match("xvco.xfixed")
    assert not cycle.RING_DEVICE.match("xvco.xpgate_diode")


@pytest.mark.parametrize("name", ["cycle_point_garbled.txt", "cycle_point_negative.txt",
                                  "cycle_point_no_ring.txt", "cycle_point_missing.txt"])
def test_bad_noise_output_fails(name):
    with pytest.raises(MeasurementError):
        cycle.read_point(CASES / name, FREQS)


def test_wrong_frequencies_fail():
    with pytest.raises(MeasurementError):
        cycle.read_point(CASES / "cycle_point_ok.txt", FREQS * 10)


def test_pump_spectrum_needs_its_column():
    assert np.allclose(switching.spectrum(CASES / "lock_noise_ok.txt",
                                          FREQS), [4e-20, 4e-21, 4e-22, 4e-23])
    with pytest.raises(MeasurementError):
        switching.spectrum(CASES / "cycle_point_no_ring.txt", FREQS)


# ------------------------------------------------------------------------------
# Device list for the budget
# ------------------------------------------------------------------------------
def test_sources_keep_the_nodes_that_a_device_reaches():
    white = np.array([[1e-24, 1e-24], [1e-28, 1e-28], [0.0, 0.0]])
    flicker = np.zeros((3, 2))
    entries = cycle.sources({"xvco.xinv_n1": (white, flicker)})
    assert [(name, node) for name, node, _, _ in entries] == [("xvco.xinv_n1", 0)]
    entries = cycle.sources({"xvco.xinv_n1": (white[::-1], flicker)})
    assert [(name, node) for name, node, _, _ in entries] == [("xvco.xinv_n1", 2)]



# ------------------------------------------------------------------------------
# Edge jitter of switching blocks
# ------------------------------------------------------------------------------
NETLIST = """
.subckt inv2 VDD VSS A Y
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
XN2 Y M S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Cw1 S VSS 1f
.ends inv2
"""


def test_internal_nets_leave_out_the_ports():
    assert switching.subckt_nets(NETLIST, "inv2") == ["m", "s"]
    with pytest.raises(MeasurementError):
        switching.subckt_nets(NETLIST, "nand2")


def test_only_fast_crossings_inside_the_window_count():
    time = np.linspace(0, 1e-9, 1001)
    fast = np.clip((time - 0.4e-9) * 20e9, 0, 1.8)
    slow = 0.5 + time * 1e9
    data = {"time": time, "v(a)": fast, "v(b)": slow, "v(c)": fast[::-1]}
    found = switching.path_crossings(data, ["b", "a", "c"], 0.2e-9, 0.8e-9, 0.9)
    assert [net for net, _ in found] == ["a", "c"]
    assert found[0][1] == pytest.approx(0.445e-9, abs=2e-12)
    assert switching.path_crossings(data, ["a"], 0.5e-9, 0.8e-9, 0.9) == []
    with pytest.raises(MeasurementError):
        switching.path_crossings(data, ["d"], 0.2e-9, 0.8e-9, 0.9)


def test_frozen_snapshots_must_hold_the_same_nets():
    with pytest.raises(MeasurementError):
        switching.frozen_deck(["* deck"], [("a", {"a": 0.9, "b": 0.1}), ("b", {"a": 0.9})])
    deck = switching.frozen_deck(["* deck"], [("b", {"a": 0.9, "b": 0.8})])
    assert "alter vfrz1 dc = 0.800000" in deck and "noise v(b,frz1) vfrz1" in deck
