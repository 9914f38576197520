# ------------------------------------------------------------------------------
# test_spice.py    ngspice runs and wrdata tables
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pllbench import spice
from pllbench.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_table_columns_by_name():
    data = spice.read_table(CASES / "table_ok.txt")
    assert sorted(data) == ["time", "v(ck)"]
    assert np.allclose(data["v(ck)"], [0.0, 1.8, 0.0])


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "table_missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasurementError):
        spice.read_table(CASES / name)


def test_figures_from_a_log():
    text = "noise\nlock_cycles = 17\n  power_mw = 9.5e+00\nx = nan\nnot = a figure here\n"
    assert spice.figures(text)[:2] == [("lock_cycles", 17.0), ("power_mw", 9.5)]


def test_rc_deck_runs_and_reads_back(tmp_path):
    deck = """* rc step
v1 in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 10n 5u
wrdata rc.txt v(out)
.endc
.end
"""
    spice.run(deck, tmp_path, "rc")
    data = spice.read_table(tmp_path / "rc.txt")
    at_tau = np.interp(1e-6, data["time"], data["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nr1 a 0 1k\nxmissing a b nosuchcell\n.tran 1n 10n\n.end\n", tmp_path, "broken")


def test_the_header_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.header_and_netlist()


def test_code_bits_are_least_significant_first():
    assert spice.bits(6, 3) == [0, 1, 1]
    assert spice.bits(11, 4) == [1, 1, 0, 1]


def test_driven_input_has_a_source_resistance():
    assert spice.driven("s0", 1.8) == "vs0 s0_src 0 1.8\nrs0 s0_src s0 1k"
