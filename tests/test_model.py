# ------------------------------------------------------------------------------
# test_model.py    loop model in Icarus against known answers
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm

from pllbench import loop, model, params, waveform
from pllbench.spice import SimulationError

R1, C1, C2 = 15e3, 36e-12, 1e-12
RESET = 200e-12
WIDTH = 850e-12
WAKE = 100e-9
LAG = 6e-9
TAPS = [5 / 18, 7 / 18, 9 / 18, 11 / 18, 13 / 18]
CURVE_VOLTS = [0.5, 0.7, 0.9, 1.1, 1.3]
CURVE_HZ = [850e6, 925e6, 1000e6, 1065e6, 1120e6]


def constant_pump(code, volts):
    return code * 5e-6, code * 5e-6


def write_params(path, drop=(), curve=CURVE_HZ, pump=constant_pump, pump_volts=(0.0, 0.5, 0.9, 1.3, 1.8)):
    """A parameter file with every value and table; names in drop, values or tables, are left out."""
    out = params.ParameterFile("test parameters")
    values = {"vdd_v": 1.8, "lpf_r1_ohm": R1, "loop_c1_f": C1, "loop_c2_f": C2, "pfd_reset_delay_s": RESET,
              "pfd_width_threshold_s": WIDTH,              "force_tau_s": 80e-9, "force_limit_up_a": 70e-6, "force_limit_dn_a": 70e-6,
              "force_release_vctrl_v": 0.0, "force_release_vc1_v": 0.0, "bias_filter_tau_s": 2e-6,
              "bias_release_step": 0.0, "vco_lag_s": LAG}
    for name, value in values.items():
        if name not in drop:
            out.value(name, value)
    for select, ratio in enumerate(TAPS if "force_fsel_ratio" not in drop else []):
        out.row("force_fsel_ratio", select, ratio)
    for code in range(1, 16) if "pump_wake_code_up_s_dn_s" not in drop else []:
        out.row("pump_wake_code_up_s_dn_s", code, WAKE, WAKE)
    for code in range(16):
        for v in pump_volts:
            out.row("pump_code_vctrl_v_up_a_dn_a", code, v, *pump(code, v))
    for band in range(8):
        for v, hz in zip(CURVE_VOLTS, curve):
            out.row("vco_band_vctrl_v_freq_hz", band, v, hz * (1 - 0.05 * band))
    return out.write(path)


def run_bench(tmp_path, testbench, plusargs=(), top="tb"):
    (tmp_path / "tb.sv").write_text(testbench)
    image = model.compile_bench(tmp_path, "tb", [*model.model_sources(), tmp_path / "tb.sv"], top)
    return model.simulate(image, list(plusargs), tmp_path, "tb.log")


def printed(text, name):
    return [float(line.split()[1]) for line in text.splitlines() if line.startswith(name + " ")]


PORTS = """
  logic ref_clk = 0, en = 1, rstb = 0, vco_en = 0, cp_en = 0, force_on = 0, fb, wide;
  logic [2:0] fsel = 0, band = 0, s = 4;
  logic [3:0] icp = 10;
  caylock_model dut (.*);
"""


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def test_a_missing_parameter_file_stops_the_model(tmp_path):
    bench = f"`timescale 1ns/1fs\nmodule tb;{PORTS}initial #10 $finish;\nendmodule\n"
    with pytest.raises(SimulationError, match="cannot read"):
        run_bench(tmp_path, bench, ["+params=nowhere.params"])


@pytest.mark.parametrize("name", ["loop_c2_f", "pfd_reset_delay_s", "pfd_width_threshold_s", "force_limit_dn_a",
                                  "vco_lag_s"])
def test_a_missing_value_stops_the_model(tmp_path, name):
    path = write_params(tmp_path / "p.params", drop=(name,))
    bench = f"`timescale 1ns/1fs\nmodule tb;{PORTS}initial #10 $finish;\nendmodule\n"
    with pytest.raises(SimulationError, match=name):
        run_bench(tmp_path, bench, [f"+params={path}"])


STEP_ONLY = ("force_tau_s", "force_limit_up_a", "force_limit_dn_a", "force_release_vctrl_v", "force_release_vc1_v",
             "force_fsel_ratio", "pump_wake_code_up_s_dn_s", "bias_filter_tau_s", "bias_release_step")

UNUSED_PARTS = """`timescale 1ns/1fs
module tb;
  logic ref_clk = 0, en = 1, rstb = 0, vco_en = 1, cp_en = 1, force_on = 0, fb, wide;
  logic [2:0] fsel = 0, band = 0, s = 4;
  logic [3:0] icp = 10;
  caylock_model dut (.*);
  initial begin
    #100 rstb = 1;
    #{late} {signal} = {level};
    #400 $display("vctrl %.6f", dut.vctrl);
    $finish;
  end
endmodule
"""


def test_a_phase_step_needs_no_force_wake_or_bias_filter(tmp_path):
    path = write_params(tmp_path / "p.params", drop=STEP_ONLY)
    bench = UNUSED_PARTS.format(late=10, signal="rstb", level=1)
    assert len(printed(run_bench(tmp_path, bench, [f"+params={path}"]), "vctrl")) == 1


@pytest.mark.parametrize("signal, level, dropped, message", [
    ("force_on", 1, ("force_tau_s", "force_limit_up_a", "force_limit_dn_a", "force_release_vctrl_v",
                     "force_release_vc1_v", "force_fsel_ratio"), "which FORCE needs"),
    ("cp_en", 0, ("pump_wake_code_up_s_dn_s",), "wake times"),
])
def test_a_missing_part_stops_the_model_when_it_is_used(tmp_path, signal, level, dropped, message):
    path = write_params(tmp_path / "p.params", drop=dropped)
    bench = UNUSED_PARTS.format(late=10, signal=signal, level=level)
    if signal == "cp_en":
        bench = bench.replace("    #400 $display", "    #10 cp_en = 1;\n    #400 $display")
    with pytest.raises(SimulationError, match=message):
        run_bench(tmp_path, bench, [f"+params={path}"])


def test_a_release_step_without_the_bias_filter_stops_the_model(tmp_path):
    path = write_params(tmp_path / "p.params", drop=("bias_filter_tau_s",))
    bench = f"`timescale 1ns/1fs\nmodule tb;{PORTS}initial #10 $finish;\nendmodule\n"
    with pytest.raises(SimulationError, match="bias_filter_tau_s"):
        run_bench(tmp_path, bench, [f"+params={path}"])


def test_a_band_that_does_not_rise_stops_the_model(tmp_path):
    path = write_params(tmp_path / "p.params", curve=[850e6, 925e6, 900e6, 1065e6, 1120e6])
    bench = f"`timescale 1ns/1fs\nmodule tb;{PORTS}initial #10 $finish;\nendmodule\n"
    with pytest.raises(SimulationError, match="must rise"):
        run_bench(tmp_path, bench, [f"+params={path}"])


@pytest.mark.parametrize("volts", [(0.4, 0.9, 1.4), (0.0, 0.9, 1.4), (0.4, 0.9, 1.8), (0.0, 0.9, 1.9)])
def test_a_pump_table_short_of_the_rails_stops_the_model(tmp_path, volts):
    path = write_params(tmp_path / "p.params", pump_volts=volts)
    bench = f"`timescale 1ns/1fs\nmodule tb;{PORTS}initial #10 $finish;\nendmodule\n"
    with pytest.raises(SimulationError, match="rail"):
        run_bench(tmp_path, bench, [f"+params={path}"])


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
def test_tuning_curve_is_the_monotone_cubic(tmp_path):
    path = write_params(tmp_path / "p.params")
    probes = [0.55, 0.8, 0.9, 1.05, 1.27]
    lines = "\n".join(f'$display("hz %.6f", dut.oscillator.curve(3, {v}));'
                      f'$display("gain %.6f", dut.oscillator.gain(3, {v}));' for v in probes)
    bench = f"`timescale 1ns/1fs\nmodule tb;{PORTS}initial begin wait (dut.oscillator.ready);\n{lines}\n$finish; end\nendmodule\n"
    text = run_bench(tmp_path, bench, [f"+params={path}"])
    curve = PchipInterpolator(CURVE_VOLTS, np.array(CURVE_HZ) * 0.85)
    assert np.allclose(printed(text, "hz"), curve(probes), rtol=1e-9)
    assert np.allclose(printed(text, "gain"), curve.derivative()(probes), rtol=1e-6)


def test_ring_follows_vctrl_with_its_lag(tmp_path):
    path = write_params(tmp_path / "p.params")
    bench = f"""`timescale 1ns/1fs
module tb;{PORTS}
  initial begin
    wait (dut.filter.ready && dut.oscillator.ready);
    dut.filter.preset(0.9);
    #1 vco_en = 1;
    #49 $display("hz %.3f", dut.freq_hz);
    dut.filter.preset(1.1);
    #{LAG * 1e9} $display("hz %.3f", dut.freq_hz);
    #100 $display("hz %.3f", dut.freq_hz);
    $finish;
  end
endmodule
"""
    before, lagged, after = printed(run_bench(tmp_path, bench, [f"+params={path}"]), "hz")
    assert before == pytest.approx(CURVE_HZ[2], rel=1e-6)
    assert after == pytest.approx(CURVE_HZ[3], rel=1e-4)
    assert (lagged - before) / (after - before) == pytest.approx(1 - np.exp(-1), abs=0.03)


@pytest.fixture(scope="module")
def ramp_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp")
    path = write_params(folder / "p.params")
    bench = f"""`timescale 1ns/1fs
module tb;{PORTS}
  always @(posedge dut.ck) $display("ck %.6f", $realtime);
  initial begin
    wait (dut.filter.ready && dut.oscillator.ready);
    dut.filter.preset(0.6);
    #1 vco_en = 1;
    #20 dut.filter.preset(1.2);
    #80 $finish;
  end
endmodule
"""
    (folder / "tb.sv").write_text(bench)
    image = model.compile_bench(folder, "tb", [*model.model_sources(), folder / "tb.sv"], "tb")
    return folder, image, path


@pytest.mark.parametrize("steps", [2, 4])
def test_coarse_steps_place_the_edges_of_fine_ones(ramp_bench, steps):
    folder, image, path = ramp_bench
    fine = np.array(printed(model.simulate(image, [f"+params={path}"], folder, "fine.log"), "ck"))
    coarse = np.array(printed(model.simulate(image, [f"+params={path}", f"+steps_per_cycle={steps}"], folder,
                                             "coarse.log"), "ck"))
    assert fine.size > 80
    assert coarse.size == fine.size

    # The 0.6 V jump costs coarse steps some phase while the ring's lag runs out, then the
    # periods agree again.
    assert np.max(np.abs(coarse - fine)) < 0.03
    settled = fine > 21 + 10 * LAG * 1e9
    assert np.allclose(np.diff(coarse[settled]), np.diff(fine[settled]), rtol=0, atol=2e-6)


def test_one_step_a_cycle_stops_the_model(ramp_bench):
    folder, image, path = ramp_bench
    with pytest.raises(SimulationError):
        model.simulate(image, [f"+params={path}", "+steps_per_cycle=1"], folder, "one.log")


def test_filter_follows_the_exact_solution(tmp_path):
    path = write_params(tmp_path / "p.params")
    bench = """`timescale 1ns/1fs
module tb;
  real current = 0.0;
  real vctrl, vc1;
  caylock_filter filter (.en(1'b1), .force_on(1'b0), .fsel(3'd0), .current(current), .vctrl(vctrl), .vc1(vc1));
  initial begin
    wait (filter.ready);
    filter.preset(0.5);
    #5 current = 50e-6;
    #2 current = 0.0;
    #13 filter.settle(20e-9);
    $display("v %.9f %.9f", filter.vctrl, filter.vc1);
    $finish;
  end
endmodule
"""
    text = run_bench(tmp_path, bench, [f"+params={path}"])
    vctrl, vc1 = [float(word) for word in text.split("v ", 1)[1].split()[:2]]
    # state (VCTRL, VC1, 1): the constant column carries the pump current
    system = np.array([[-1 / (R1 * C2), 1 / (R1 * C2), 50e-6 / C2],
                       [1 / (R1 * C1), -1 / (R1 * C1), 0.0],
                       [0.0, 0.0, 0.0]])
    state = expm(system * 2e-9) @ np.array([0.5, 0.5, 1.0])
    system[0, 2] = 0.0
    state = expm(system * 13e-9) @ state
    assert vctrl == pytest.approx(state[0], abs=1e-7)
    assert vc1 == pytest.approx(state[1], abs=1e-7)
    assert vctrl > vc1


def test_force_is_held_to_the_amplifier_current_then_settles(tmp_path):
    path = write_params(tmp_path / "p.params")
    bench = """`timescale 1ns/1fs
module tb;
  real vctrl, vc1;
  logic force_on = 0;
  caylock_filter filter (.en(1'b1), .force_on(force_on), .fsel(3'd2), .current(0.0), .vctrl(vctrl), .vc1(vc1));
  initial begin
    wait (filter.ready);
    filter.preset(0.3);
    #10 force_on = 1;
    #100 filter.settle(110e-9);
    $display("v %.9f", filter.vctrl);
    #2000 filter.settle(2110e-9);
    $display("v %.9f", filter.vctrl);
    $finish;
  end
endmodule
"""
    early, late = printed(run_bench(tmp_path, bench, [f"+params={path}"]), "v")
    assert early == pytest.approx(0.3 + 70e-6 / (C1 + C2) * 100e-9, abs=1e-6)
    assert late == pytest.approx(0.9, abs=1e-4)


def falling_pump(code, volts):
    """50 uA up to 1.1 V, nothing from 1.2 V; the sink the same towards ground."""
    up = 50e-6 * float(np.clip((1.2 - volts) / 0.1, 0.0, 1.0))
    down = 50e-6 * float(np.clip((volts - 0.4) / 0.1, 0.0, 1.0))
    return (up, down) if code else (0.0, 0.0)


HELD = """`timescale 1ns/1fs
module tb;
  logic ref_clk = 0, en = 1, rstb = 0, vco_en = 0, cp_en = 1, force_on = 0, fb, wide;
  logic [2:0] fsel = 0, band = 0, s = 4;
  logic [3:0] icp = 10;
  caylock_model dut (.*);
  real highest = 0.0;
  always @(dut.filter.vctrl) if (dut.filter.vctrl > highest) highest = dut.filter.vctrl;
  initial begin
    wait (dut.filter.ready && dut.oscillator.ready);
    dut.filter.preset(0.9);
    #10 ref_clk = 1;
    #3000 $display("v %.9f %.9f %.9f %0d", dut.filter.vctrl, dut.filter.vc1, highest, dut.up);
    $finish;
  end
endmodule
"""


def test_a_held_up_stops_where_the_pump_current_ends(tmp_path):
    # UP held from one REF edge with no FB; 50 uA through R1 alone would lift VCTRL 0.75 V
    pump_volts = np.round(np.arange(0.0, 1.81, 0.1), 3)
    path = write_params(tmp_path / "p.params", pump=falling_pump, pump_volts=pump_volts)
    text = run_bench(tmp_path, HELD, [f"+params={path}"])
    vctrl, vc1, highest, up = [float(word) for word in text.split("v ", 1)[1].split()[:4]]
    assert up == 1
    assert 1.19 < vctrl <= 1.2
    assert 1.19 < vc1 <= 1.2
    assert highest <= 1.2 + 1e-3


@pytest.mark.parametrize("current", [80e-6, -80e-6])
def test_the_filter_never_leaves_the_rails(tmp_path, current):
    path = write_params(tmp_path / "p.params")
    bench = f"""`timescale 1ns/1fs
module tb;
  real current = 0.0;
  real vctrl, vc1, low = 1.0, high = 0.0;
  caylock_filter filter (.en(1'b1), .force_on(1'b0), .fsel(3'd0), .current(current), .vctrl(vctrl), .vc1(vc1));
  initial begin
    wait (filter.ready);
    filter.preset(0.9);
    #1 current = {current};
    repeat (20000) begin
      #1 filter.settle($realtime * 1e-9);
      if (filter.vctrl > high) high = filter.vctrl;
      if (filter.vctrl < low) low = filter.vctrl;
    end
    $display("v %.9f %.9f %.9f %.9f", filter.vctrl, filter.vc1, low, high);
    $finish;
  end
endmodule
"""
    text = run_bench(tmp_path, bench, [f"+params={path}"])
    vctrl, vc1, low, high = [float(word) for word in text.split("v ", 1)[1].split()[:4]]
    assert 0.0 <= low and high <= 1.8
    rail = 1.8 if current > 0 else 0.0
    assert vctrl == pytest.approx(rail, abs=1e-9)
    assert vc1 == pytest.approx(rail, abs=1e-3)


def test_a_preset_outside_the_rails_stops_the_model(tmp_path):
    path = write_params(tmp_path / "p.params")
    bench = f"`timescale 1ns/1fs\nmodule tb;{PORTS}initial begin wait (dut.filter.ready); dut.filter.preset(1.9); end\nendmodule\n"
    with pytest.raises(SimulationError, match="rails"):
        run_bench(tmp_path, bench, [f"+params={path}"])


def test_detector_pulses_end_a_reset_delay_after_both(tmp_path):
    path = write_params(tmp_path / "p.params")
    bench = """`timescale 1ns/1fs
module tb;
  logic ref_clk = 0, fb = 0, en = 1, up, dn, wide;
  caylock_detector detector (.*);
  always @(up) $display("up %.6f %0d", $realtime, up);
  always @(dn) $display("dn %.6f %0d", $realtime, dn);
  initial begin
    #10 ref_clk = 1;
    #1 fb = 1;
    #10 $finish;
  end
endmodule
"""
    text = run_bench(tmp_path, bench, [f"+params={path}"])
    assert printed(text, "up") == pytest.approx([0.0, 10.0, 11.2], abs=1e-6)
    assert printed(text, "dn") == pytest.approx([0.0, 11.0, 11.2], abs=1e-6)


def width_bench(leads):
    """Detector pulses 20 ns apart, a positive lead with REF first; EN falls after the last."""
    steps = []
    for lead in leads:
        first, second = ("ref_clk", "fb") if lead > 0 else ("fb", "ref_clk")
        steps.append(f"#10 {first} = 1; #{abs(lead)} {second} = 1; #{10 - abs(lead)} ref_clk = 0; fb = 0;")
    steps.append("#10 en = 0;")
    body = "\n    ".join(steps)
    return f"""`timescale 1ns/1fs
module tb;
  logic ref_clk = 0, fb = 0, en = 1, up, dn, wide;
  caylock_detector detector (.*);
  always @(wide) $display("wide %.6f %0d", $realtime, wide);
  initial begin
    {body}
    #10 $finish;
  end
endmodule
"""


@pytest.mark.parametrize("leads", [(1.0, 0.3, -1.0, -0.3), (-0.3, -1.0, 0.3, 1.0)])
def test_wide_takes_the_pulse_a_threshold_after_it_starts(tmp_path, leads):
    # pulses of |lead| + 0.2 ns: 1.2 ns reads 1 and 0.5 ns reads 0 at 0.85 ns, with either edge first
    path = write_params(tmp_path / "p.params")
    text = run_bench(tmp_path, width_bench(leads), [f"+params={path}"])
    changes = [(float(line.split()[1]), int(line.split()[2])) for line in text.splitlines()
               if line.startswith("wide ")]
    expected, level = [(0.0, 1)], 1
    for index, lead in enumerate(leads):
        reads = int(abs(lead) * 1e-9 + RESET > WIDTH)
        if reads != level:
            expected.append((10 + 20 * index + WIDTH * 1e9, reads))
            level = reads
    if level == 0:
        expected.append((20 * len(leads) + 10, 1))
    assert len(changes) == len(expected) >= 4
    assert np.allclose(changes, expected, rtol=0, atol=1e-6)


def test_pump_gives_nothing_until_its_wake_time(tmp_path):

    path = write_params(tmp_path / "p.params")
    bench = """`timescale 1ns/1fs
module tb;
  logic cp_en = 0;
  real current;
  caylock_pump pump (.en(1'b1), .cp_en(cp_en), .up(1'b1), .dn(1'b0), .icp(4'd10), .off(1'b0),
                     .vctrl(0.9), .current(current));
  always @(current) $display("i %.6f %.9e", $realtime, current);
  initial begin
    #10 cp_en = 1;
    #200 $finish;
  end
endmodule
"""
    text = run_bench(tmp_path, bench, [f"+params={path}"])
    changes = [line.split()[1:] for line in text.splitlines() if line.startswith("i ")]
    rises = [(float(time), float(amps)) for time, amps in changes if float(amps) > 0]
    assert rises[0][0] == pytest.approx(110.0, abs=1e-6)
    assert rises[0][1] == pytest.approx(50e-6, rel=1e-9)


def test_loop_figures_against_the_closed_form(tmp_path):
    bench = """`timescale 1ns/1fs
module tb;
  import caylock_loop_gain::*;
  real bw, pm, pmc, f3, peak;
  initial begin
    figures(50e-6, 400e6, 15e3, 36e-12, 1e-12, 20, 10e-9, 7e-9, bw, pm, pmc, f3, peak);
    $display("loop %.9e %.9f %.9f %.9e %.9f", bw, pm, pmc, f3, peak);
  end
endmodule
"""
    text = run_bench(tmp_path, bench)
    bw, pm, pmc, f3, peak = [float(word) for word in text.split("loop ", 1)[1].split()[:5]]
    w = np.logspace(5, 9, 400001) * 2 * np.pi
    s = 1j * w
    z = (1 + s * R1 * C1) / (s * (C1 + C2) * (1 + s * R1 * C1 * C2 / (C1 + C2)))
    continuous = 50e-6 * 400e6 * z / (20 * s)
    gain = continuous * np.exp(-s * 10e-9) / (1 + s * 7e-9)
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    plain = np.argmin(np.abs(np.abs(continuous) - 1))
    assert bw == pytest.approx(w[crossing] / (2 * np.pi), rel=1e-4)
    assert pm == pytest.approx(180 + np.degrees(np.angle(gain[crossing])), abs=0.01)
    assert pmc == pytest.approx(180 + np.degrees(np.angle(continuous[plain])), abs=0.01)
    assert pmc - pm == pytest.approx(np.degrees(w[crossing] * 10e-9 + np.arctan(w[crossing] * 7e-9)), abs=0.2)
    closed = np.abs(gain / (1 + gain))
    assert f3 == pytest.approx(w[np.nonzero(closed >= 1 / np.sqrt(2))[0][-1]] / (2 * np.pi), rel=1e-3)
    assert peak == pytest.approx(20 * np.log10(closed.max()), abs=1e-3)


# ------------------------------------------------------------------------------
# Whole model
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def step_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    path = write_params(folder / "p.params")
    image = model.compile_bench(folder, "step", [*model.model_sources(), model.MODEL / "tb_phase_step.sv"],
                                "tb_phase_step")
    return folder, image, path


@pytest.mark.parametrize("ratio, hz", [(20, 0.97e9), (17, 1.0e9)])
def test_feedback_every_n_cycles_between_steps(step_bench, ratio, hz):
    folder, image, path = step_bench
    run = model.phase_step(folder, image, path, f"open{ratio}", 2, 10, ratio, 400e-9, preset_hz=hz,
                           pump=False)
    periods = np.diff(run["fb"])
    assert np.allclose(periods, ratio / hz, rtol=1e-9, atol=2e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_phase_step_is_seen_with_its_sign_and_settles(step_bench, sign):
    folder, image, path = step_bench
    opened = model.phase_step(folder, image, path, "first", 2, 10, 20, 140e-9, preset_hz=1e9, pump=False)
    first = opened["fb"][opened["fb"] > loop.RESET_RELEASE][0]
    edges = loop.reference_edges(first, step=sign * 2e-9)
    run = model.phase_step(folder, image, path, "closed", 2, 10, 20, edges[-1] + 10e-9, edges, preset_hz=1e9)
    errors = waveform.phase_errors(run["ref"], run["fb"], 20e-9)
    assert np.max(np.abs(errors[:4])) < 5e-12
    assert errors[4] == pytest.approx(sign * 2e-9, abs=loop.STEP_TOLERANCE)
    assert waveform.lock_cycles(errors[4:], errors.size - 4) <= errors.size - 4


def test_dropped_feedback_edges_are_whole_periods(tmp_path):
    path = write_params(tmp_path / "p.params")
    bench = f"""`timescale 1ns/1fs
module tb;{PORTS}
  always @(posedge fb) $display("fb %.6f", $realtime);
  initial begin
    wait (dut.filter.ready && dut.oscillator.ready);
    dut.filter.preset(dut.oscillator.vctrl_for(0, 1.0e9));
    #1 vco_en = 1;
    #10 rstb = 1;
    #50 dut.drop_feedback(2);
    #150 $finish;
  end
endmodule
"""
    periods = np.diff(printed(run_bench(tmp_path, bench, [f"+params={path}"]), "fb"))
    assert np.count_nonzero(np.isclose(periods, 60, atol=1e-3)) == 1
    assert np.count_nonzero(np.isclose(periods, 20, atol=1e-3)) == periods.size - 1


def test_the_cold_start_logic_compiles_with_the_model(tmp_path):
    logic = model.logic_sources()
    model.compile_bench(tmp_path, "cold", [*model.model_sources(), *logic, model.MODEL / "tb_cold_start.sv"],
                        "tb_cold_start")
    assert model.sequencer_delay(tmp_path, logic) > 0


@pytest.mark.parametrize("steps, expected", [(2, ["+steps_per_cycle=2"]), (None, [])])
def test_the_cold_start_passes_its_steps_a_cycle(monkeypatch, tmp_path, steps, expected):
    taken = {}

    def fake(image, plusargs, folder, log):
        taken["plusargs"] = plusargs
        return "result n 17 outcome lock\n"

    monkeypatch.setattr(model, "simulate", fake)
    assert model.cold_start(tmp_path, "cold.vvp", tmp_path / "p.params", 17, 4000, steps)["outcome"] == "lock"
    assert [word for word in taken["plusargs"] if word.startswith("+steps")] == expected
    with pytest.raises(waveform.MeasurementError):
        model.cold_start(tmp_path, "cold.vvp", tmp_path / "p.params", 18, 4000, steps)


def test_model_result_lines_are_read_by_key():
    found = model.result_line("noise\nresult n 20 outcome lock bw_hz 2.3e6\n", "result")
    assert found == {"n": 20.0, "outcome": "lock", "bw_hz": 2.3e6}
    with pytest.raises(waveform.MeasurementError):
        model.result_line("result n 20 outcome\n", "result")
    with pytest.raises(waveform.MeasurementError):
        model.result_line("nothing\n", "result")


def test_a_truncated_edge_file_fails(tmp_path):
    (tmp_path / "cut.edges").write_text("preset_v 0.9\nfb 1.0e-7\n")
    with pytest.raises(waveform.MeasurementError):
        model.read_edges(tmp_path / "cut.edges")
    (tmp_path / "bad.edges").write_text("preset_v 0.9\nfb soon\nvc1 0.9\n")
    with pytest.raises(waveform.MeasurementError):
        model.read_edges(tmp_path / "bad.edges")


def test_iverilog_errors_are_raised(tmp_path):
    (tmp_path / "bad.sv").write_text("module bad; initial begin $display(; end endmodule\n")
    with pytest.raises(SimulationError):
        model.compile_bench(tmp_path, "bad", [tmp_path / "bad.sv"], "bad")
