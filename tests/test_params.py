# ------------------------------------------------------------------------------
# test_params.py    loop model parameter file
# ------------------------------------------------------------------------------
import pytest

from pllbench import params
from pllbench.waveform import MeasurementError


def test_values_and_rows_read_back(tmp_path):
    out = params.ParameterFile("generated for a test")
    out.value("lpf_r1_ohm", 15e3)
    out.comment("rows")
    out.row("vco_band_vctrl_v_freq_hz", 2, 0.9, 1.0e9)
    out.row("vco_band_vctrl_v_freq_hz", 2, 1.1, 1.08e9)
    text = out.write(tmp_path / "p.params").read_text()
    assert text.startswith("# generated for a test\n")
    values, rows = params.read(text)
    assert values == {"lpf_r1_ohm": 15e3}
    assert rows["vco_band_vctrl_v_freq_hz"] == [[2, 0.9, 1.0e9], [2, 1.1, 1.08e9]]


def test_a_value_given_twice_fails():
    out = params.ParameterFile("test")
    out.value("lpf_c1_f", 36e-12)
    with pytest.raises(MeasurementError):
        out.value("lpf_c1_f", 36e-12)
    with pytest.raises(MeasurementError):
        params.read("lpf_c1_f 1\nlpf_c1_f 2\n")


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(MeasurementError):
        params.ParameterFile("test").value("lpf_c2_f", float("nan"))


@pytest.mark.parametrize("text", ["lpf_r1_ohm fifteen\n", "lpf_r1_ohm\n", "Bad-Name 1\n"])
def test_garbled_lines_fail(text):
    with pytest.raises(MeasurementError):
        params.read(text)
