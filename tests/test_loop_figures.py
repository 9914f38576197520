# ------------------------------------------------------------------------------
# test_loop_figures.py    pump code rule and loop-run figures
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pllbench import loop
from pllbench.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def test_pump_code_follows_the_trim_rule():
    assert loop.pump_code(400e6, nratio=20) == (5, False)
    assert loop.pump_code(165e6, nratio=16) == (9, False)
    assert loop.pump_code(480e6, nratio=20) == (4, False)


def test_pump_code_rounds_to_nearest():
    assert loop.pump_code(1536e6 / 5.4, nratio=16) == (5, False)
    assert loop.pump_code(1536e6 / 5.6, nratio=16) == (6, False)


def test_pump_code_is_clamped_and_flagged():
    assert loop.pump_code(1536e6 / 15.4, nratio=16) == (15, False)
    assert loop.pump_code(1536e6 / 15.6, nratio=16) == (15, True)
    assert loop.pump_code(1536e6 / 0.6, nratio=16) == (1, False)
    assert loop.pump_code(1536e6 / 0.4, nratio=16) == (1, True)
    assert loop.pump_code(50e6, nratio=20) == (15, True)


def test_pump_code_needs_a_positive_gain():
    with pytest.raises(MeasurementError):
        loop.pump_code(-400e6)


def synthetic_run(lags, vdd=1.8, current=5e-3, shares=None):
    """REF and FB square waves whose FB edges lag REF by the given times, a constant supply current,
    and each block's current as the given shares of it (equal shares by default)."""
    period = 1 / loop.FREF
    stop = (len(lags) + 1) * period
    time = np.linspace(0, stop, 4000 * (len(lags) + 1) + 1)
    ref_edges = 5e-9 + period * np.arange(len(lags))
    fb_edges = ref_edges + np.array(lags)

    def clock(edges):
        value = np.zeros_like(time)
        for edge in edges:
            value += np.clip((time - edge) / 50e-12 + 0.5, 0, 1) * vdd
            value -= np.clip((time - edge - period / 2) / 50e-12 + 0.5, 0, 1) * vdd
        return value

    if shares is None:
        shares = {block: 1 / len(loop.SUPPLY_BLOCKS) for block in loop.SUPPLY_BLOCKS}
    blocks = {f"i(vsup_{block})": np.full_like(time, share * current) for block, share in shares.items()}
    return {"time": time, "v(ref)": clock(ref_edges), "v(fb)": clock(fb_edges),
            "i(vdd)": np.full_like(time, -current), **blocks}


def test_step_figures_of_a_known_run():
    settled = [0.01e-9] * 3
    lags = [2e-9, 1e-9, 0.5e-9] + [0.1e-9] * 11
    before, errors, lock, power, _ = loop.step_figures(synthetic_run(settled + lags), 1.8, settled=3)
    assert np.allclose(before, settled, atol=2e-12)
    assert np.allclose(errors, lags, atol=2e-12)
    assert lock == 13
    assert power == pytest.approx(9e-3, rel=1e-6)


def test_leading_feedback_has_negative_error():
    lags = [-1.5e-9] + [-0.1e-9] * 11
    _, errors, lock, _, _ = loop.step_figures(synthetic_run([0.0] * 2 + lags), 1.8, settled=2)
    assert errors[0] == pytest.approx(-1.5e-9, abs=2e-12)
    assert lock == 11


def test_reference_steps_ahead_after_the_settled_cycles():
    edges = loop.reference_edges(10e-9, settled=2, cycles=3, step=2e-9)
    assert np.allclose(np.diff(edges), [20e-9, 18e-9, 20e-9, 20e-9])


def test_reference_source_rises_at_each_edge():
    text = loop.reference_source([1e-9], 1.8)
    assert text == "pwl(0.000000e+00 0 1.000000e-09 0 1.050000e-09 1.8 1.100000e-08 1.8 1.105000e-08 0)"


def test_first_feedback_edge_after_reset():
    run = synthetic_run([1e-9] * 3)
    assert loop.first_feedback_edge(run, 1.8, after=10e-9) == pytest.approx(26e-9, abs=2e-12)


def test_missing_feedback_fails():
    run = synthetic_run([1e-9] * 3)
    run["v(fb)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasurementError):
        loop.step_figures(run, 1.8, settled=1)


# ------------------------------------------------------------------------------
# Power by block
# ------------------------------------------------------------------------------
def unequal_shares():
    weights = np.arange(1, len(loop.SUPPLY_BLOCKS) + 1, dtype=float)
    return dict(zip(loop.SUPPLY_BLOCKS, weights / weights.sum()))


def test_block_powers_of_a_known_run():
    shares = unequal_shares()
    *_, power, blocks = loop.step_figures(synthetic_run([0.0] * 14, shares=shares), 1.8, settled=3)
    assert power == pytest.approx(9e-3, rel=1e-6)
    for block, share in shares.items():
        assert blocks[block] == pytest.approx(9e-3 * share, rel=1e-6)
    assert blocks["buf"] == pytest.approx(len(loop.SUPPLY_BLOCKS) * blocks["bias"], rel=1e-6)


def test_block_powers_that_miss_the_supply_fail():
    shares = unequal_shares()
    shares["vco"] -= 0.02
    with pytest.raises(MeasurementError, match="draw"):
        loop.step_figures(synthetic_run([0.0] * 14, shares=shares), 1.8, settled=3)


def test_block_powers_within_the_tolerance_pass():
    shares = unequal_shares()
    shares["vco"] -= 0.005
    *_, power, blocks = loop.step_figures(synthetic_run([0.0] * 14, shares=shares), 1.8, settled=3)
    assert sum(blocks.values()) == pytest.approx(0.995 * power, rel=1e-6)


def test_block_current_of_the_wrong_sign_fails():
    shares = unequal_shares()
    shares["cp"] = -shares["cp"]
    with pytest.raises(MeasurementError, match="draw"):
        loop.step_figures(synthetic_run([0.0] * 14, shares=shares), 1.8, settled=3)


def test_missing_block_current_fails():
    shares = unequal_shares()
    del shares["pscnt"]
    with pytest.raises(MeasurementError, match="pscnt"):
        loop.step_figures(synthetic_run([0.0] * 14, shares=shares), 1.8, settled=3)


def test_split_moves_each_block_to_its_own_supply_port():
    text = loop.split_supplies((CASES / "supplies_top.spice").read_text(), blocks=("alpha", "beta"))
    lines = [line for line in text.splitlines() if line.strip()]
    assert lines[0].startswith("*")
    assert lines[1] == ".subckt caylock_supplies VDD_ALPHA VDD_BETA VSS IN OUT"
    assert "xone VDD_ALPHA VSS IN MID alpha" in lines
    assert "xtwo VDD_BETA VSS MID OUT beta" in lines
    assert lines[-1] == ".ends caylock_supplies"
    assert "VDD " not in text.upper().replace("VDD_", "")


def test_split_follows_the_order_of_blocks():
    text = loop.split_supplies((CASES / "supplies_top.spice").read_text(), blocks=("beta", "alpha"))
    assert ".subckt caylock_supplies VDD_BETA VDD_ALPHA VSS IN OUT" in text


def test_split_fails_on_a_block_without_an_instance():
    with pytest.raises(MeasurementError, match="delta"):
        loop.split_supplies((CASES / "supplies_top.spice").read_text(), blocks=("alpha", "beta", "delta"))


def test_split_fails_on_an_unlisted_cell_on_vdd():
    with pytest.raises(MeasurementError, match="xtwo"):
        loop.split_supplies((CASES / "supplies_top.spice").read_text(), blocks=("alpha",))


def test_split_fails_on_another_element_on_vdd():
    with pytest.raises(MeasurementError, match="cdec"):
        loop.split_supplies((CASES / "supplies_stray.spice").read_text(), blocks=("alpha", "beta"))


def test_split_fails_without_the_top_subcircuit():
    text = (CASES / "supplies_top.spice").read_text().replace("caylock", "other")
    with pytest.raises(MeasurementError):
        loop.split_supplies(text, blocks=("alpha", "beta"))


def test_split_of_the_product_top_holds_every_block():
    text = loop.split_supplies((loop.ROOT / "circuits" / "caylock.spice").read_text())
    for block in loop.SUPPLY_BLOCKS:
        assert f"VDD_{block.upper()} VSS" in text
    assert " lpf" in text


def test_deck_with_supplies_traces_every_block():
    deck = loop.deck("header.spice", "cells.spice", 1.8, 2, 5, 1.0, [10e-9], 100e-9, True, supplies=True)
    for block in loop.SUPPLY_BLOCKS:
        assert f"vsup_{block} vdd vdd_{block} 0" in deck
        assert f"i(vsup_{block})" in deck
    assert "xpll vdd_bias vdd_pfd" in deck and deck.count("caylock_supplies") == 3
    assert f".include {loop.ROOT / 'circuits' / 'caylock.spice'}" not in deck


def test_deck_without_supplies_includes_the_product_top():
    deck = loop.deck("header.spice", "cells.spice", 1.8, 2, 5, 1.0, [], 100e-9, False)
    assert "vsup_" not in deck
    assert "xpll vdd 0 en" in deck
