# ------------------------------------------------------------------------------
# test_noise_bench.py    printed figures and source table of the noise bench
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllbench import spice
from pllbench.waveform import MeasurementError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def bench():
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flat(level, freqs):
    return np.full(freqs.shape, level)


@pytest.mark.parametrize("order", [("ring", "chain"), ("chain", "ring")])
def test_report_figures_parse_with_known_values(order):
    noise = bench()
    freqs = noise.FREQS
    levels = {"ring": 3e-12, "chain": 1e-12}
    named = {name: flat(levels[name], freqs) for name in order}
    found = dict(spice.figures("\n".join(noise.report(named))))

    expected = np.sqrt(4e-12 * (25e6 - 1e4)) / (2 * np.pi * 1e9)
    assert found["rj_ps"] == pytest.approx(expected * 1e12, rel=1e-3)
    assert found["share_ring_pct"] == pytest.approx(75.0, abs=0.01)
    assert found["share_chain_pct"] == pytest.approx(25.0, abs=0.01)
    assert found["rj_ring_ps"] == pytest.approx(expected * 1e12 * np.sqrt(0.75), rel=1e-3)
    assert found["pn_1mhz_dbc"] == pytest.approx(10 * np.log10(2e-12), abs=0.01)
    assert found["pn_10mhz_dbc"] == pytest.approx(10 * np.log10(2e-12), abs=0.01)


def test_phase_noise_is_read_at_its_own_frequency():
    noise = bench()
    freqs = noise.FREQS
    found = dict(spice.figures("\n".join(noise.report({"ring": 1e-2 / freqs ** 2}))))
    assert found["pn_1mhz_dbc"] == pytest.approx(10 * np.log10(0.5e-14), abs=0.01)
    assert found["pn_10mhz_dbc"] == pytest.approx(10 * np.log10(0.5e-16), abs=0.01)


def test_source_table_round_trip(tmp_path):
    noise = bench()
    named = {"chain": flat(2e-12, noise.FREQS), "ring": 1e-2 / noise.FREQS ** 2}
    noise.write_table(tmp_path / "table.txt", named)
    freqs, read = noise.read_table(tmp_path / "table.txt")
    assert np.allclose(freqs, noise.FREQS, rtol=1e-6)
    assert sorted(read) == ["chain", "ring"]
    assert np.allclose(read["ring"], named["ring"], rtol=1e-6)


@pytest.mark.parametrize("name", ["phase_noise_garbled.txt", "phase_noise_no_sources.txt", "phase_noise_missing.txt"])
def test_bad_source_table_fails(name):
    with pytest.raises(MeasurementError):
        bench().read_table(CASES / name)


# ------------------------------------------------------------------------------
# Ring and chain devices of the vco
# ------------------------------------------------------------------------------
RING_NET = r"^(ring\d|vp\d|vn\d|sw\d_\d|out\d|ck)$"


def vco_devices():
    """(name, nets) of every transistor and resistor of circuits/vco.spice."""
    import re
    text = (ROOT / "circuits" / "vco.spice").read_text()
    body = text.split(".subckt vco", 1)[1].split(".ends", 1)[0]
    found = []
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        if re.search(r"__(nfet|pfet)_", model):
            found.append((words[0].lower(), [net.lower() for net in words[1:4]]))
        elif "__res_" in model:
            found.append((words[0].lower(), [net.lower() for net in words[1:3]]))
    return found


def test_ring_devices_are_those_on_ring_nets():
    import re
    from noise import cycle
    devices = vco_devices()
    assert len(devices) > 30
    for name, nets in devices:
        on_ring = any(re.match(RING_NET, net) for net in nets)
        assert bool(cycle.RING_DEVICE.match(f"xvco.{name}")) == on_ring, name
