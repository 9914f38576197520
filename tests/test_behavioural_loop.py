# ------------------------------------------------------------------------------
# test_behavioural_loop.py    development loop read by the loop measurements
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pllbench import spice, waveform

DECK = Path(__file__).resolve().parent.parent / "benches" / "loop_behavioural.sp"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("behavioural")
    spice.run(DECK.read_text(), folder, "loop_behavioural")
    data = spice.read_table(folder / "loop_behavioural.txt")
    time = data["time"]
    ref = waveform.crossings(time, data["v(ref)"], 0.9)
    fb = waveform.crossings(time, data["v(fb)"], 0.9)
    return ref, waveform.phase_errors(ref, fb, 20e-9)


def test_the_step_is_seen_as_feedback_lagging_by_2_ns(run):
    _, errors = run
    assert errors[0] == pytest.approx(2e-9, abs=80e-12)


def test_the_behavioural_loop_settles(run):
    ref, errors = run
    assert waveform.lock_cycles(errors, ref.size) <= 40
    assert np.max(np.abs(errors[-10:])) < 50e-12
