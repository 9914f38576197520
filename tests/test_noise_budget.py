# ------------------------------------------------------------------------------
# test_noise_budget.py    noise budget against known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from noise import budget
from noise.budget import Loop
from pllbench import model

TT = dict(icp_a=50e-6, kvco_hz_per_v=335e6, r1_ohm=15e3, c1_f=54e-12, c2_f=0.5e-12, ratio=16,
          fref_hz=50e6, delay_s=10e-9, lag_s=6e-9)
F0 = 1e9
GRID = np.logspace(3, 9, 4000)


def close(actual, expected, rtol=1e-9):
    """Relative agreement only: the densities here lie far below numpy's default absolute tolerance."""
    return np.allclose(actual, expected, rtol=rtol, atol=0)


def loop(**change):
    return Loop(**(TT | change))


def free_running():
    """A loop whose bandwidth lies far below 10 kHz, so |1 - H| is 1 over the band."""
    return loop(icp_a=1e-15)


def second_order(zeta, fn):
    """C2 and the lag negligible: L = K (1 + s tz) / s^2 with wn^2 = K and 2 zeta wn = K tz."""
    wn = 2 * np.pi * fn
    c1, r1 = 54e-12, 2 * zeta / wn / 54e-12
    k = wn ** 2
    icp = k * 16 * c1 / 335e6
    return Loop(icp_a=icp, kvco_hz_per_v=335e6, r1_ohm=r1, c1_f=c1, c2_f=1e-21, ratio=16, fref_hz=50e6)


# ------------------------------------------------------------------------------
# loop transfers
# ------------------------------------------------------------------------------
def test_open_loop_is_the_third_order_form():
    lp = loop()
    f = np.array([1e4, 3e5, 2e6, 2e7])
    s = 2j * np.pi * f
    tz = lp.r1_ohm * lp.c1_f
    tp = tz * lp.c2_f / (lp.c1_f + lp.c2_f)
    hand = (lp.icp_a * lp.kvco_hz_per_v / (lp.ratio * (lp.c1_f + lp.c2_f)) * (1 + s * tz)
            / (s ** 2 * (1 + s * tp) * (1 + s * lp.lag_s)) * np.exp(-s * lp.delay_s))
    assert close(budget.open_loop(lp, f), hand, rtol=1e-12)


def test_error_function_is_a_high_pass_and_h_a_low_pass():
    lp = loop()
    f = np.array([1.0, 10.0, 1e10])
    error = np.abs(budget.error_function(lp, f))
    closed = np.abs(budget.closed_loop(lp, f))
    assert error[1] / error[0] == pytest.approx(100, rel=1e-3)
    assert error[0] < 1e-9
    assert error[2] == pytest.approx(1, abs=1e-6)
    assert closed[0] == pytest.approx(1, abs=1e-9)
    assert closed[2] < 1e-6
    assert close(budget.closed_loop(lp, GRID) + budget.error_function(lp, GRID), 1)


# ------------------------------------------------------------------------------
# VCTRL and R1 sources
# ------------------------------------------------------------------------------
def test_white_vctrl_source_through_a_second_order_loop():
    # integral of w^2 / ((wn^2 - w^2)^2 + (2 zeta wn w)^2) over w is pi / (4 zeta wn)
    zeta, fn, density = 0.8, 1e6, 1e-12
    lp = second_order(zeta, fn)
    f = np.logspace(0, 12, 40000)
    phase = budget.vctrl_source(lp, f, np.full(f.size, density))
    hand = lp.kvco_hz_per_v ** 2 * density * np.pi ** 2 / (2 * zeta * 2 * np.pi * fn)
    assert budget.jitter_s(f, phase, F0, low=1.0, high=1e12) == pytest.approx(
        math.sqrt(hand) / (2 * np.pi * F0), rel=1e-3)


def test_white_vctrl_source_free_running():
    density = (0.5e-6) ** 2
    phase = budget.vctrl_source(free_running(), GRID, np.full(GRID.size, density))
    hand = TT["kvco_hz_per_v"] ** 2 * density * (1 / 10e3 - 1 / 25e6)
    assert budget.jitter_s(GRID, phase, F0) == pytest.approx(math.sqrt(hand) / (2 * np.pi * F0), rel=1e-6)


def test_flicker_vctrl_source_free_running():
    corner = 1e-7
    phase = budget.vctrl_source(free_running(), GRID, corner / GRID)
    hand = TT["kvco_hz_per_v"] ** 2 * corner / 2 * (1 / 10e3 ** 2 - 1 / 25e6 ** 2)
    assert budget.jitter_s(GRID, phase, F0) == pytest.approx(math.sqrt(hand) / (2 * np.pi * F0), rel=1e-6)


def test_r1_is_a_band_pass_with_its_asymptotes():
    lp = loop(c2_f=0.05e-12, lag_s=0.0, delay_s=0.0)
    f = np.array([10.0, 100.0])
    phase = budget.r1_source(lp, f, 300.0)
    thermal = 4 * budget.BOLTZMANN * 300.0 * lp.r1_ohm
    # below the zero: 4kTR C1^2 N^2 (2 pi)^4 f^2 / Icp^2
    low = thermal * lp.c1_f ** 2 * lp.ratio ** 2 * (2 * np.pi) ** 4 * f ** 2 / lp.icp_a ** 2
    assert close(phase, low, rtol=1e-3)

    # far above the bandwidth with the loop opened: Kvco^2 4kTR (C1 / (C1 + C2))^2 / f^2
    weak = loop(icp_a=1e-15, c2_f=0.05e-12)
    f = np.array([1e5, 1e6])
    divided = (lp.c1_f / (lp.c1_f + lp.c2_f)) ** 2
    assert close(budget.r1_source(weak, f, 300.0), lp.kvco_hz_per_v ** 2 * thermal * divided / f ** 2,
                 rtol=1e-4)

    whole = budget.r1_source(lp, GRID, 300.0)
    peak = np.argmax(whole)
    assert 1e5 < GRID[peak] < 1e8
    assert whole[0] < whole[peak] * 1e-4 and whole[-1] < whole[peak] * 1e-4


def test_r1_divider_is_c1_over_the_sum_at_low_frequency():
    lp = loop()
    assert abs(budget.r1_divider(lp, np.array([1.0]))[0]) == pytest.approx(lp.c1_f / (lp.c1_f + lp.c2_f), rel=1e-9)


# ------------------------------------------------------------------------------
# pump and timing sources
# ------------------------------------------------------------------------------
def test_pump_and_timing_sources_in_band():
    lp = loop()
    f = np.array([100.0])
    pump = budget.pump_source(lp, f, np.array([1e-22]), 0.1)
    assert pump[0] == pytest.approx(0.1 * 1e-22 * (2 * np.pi / lp.icp_a) ** 2 * lp.ratio ** 2, rel=1e-6)
    assert budget.pump_source(lp, f, np.array([1e-22]), 0.2)[0] == pytest.approx(2 * pump[0], rel=1e-12)
    timing = budget.timing_source(lp, f, np.array([1e-27]))
    assert timing[0] == pytest.approx((2 * np.pi * 50e6) ** 2 * 1e-27 * lp.ratio ** 2, rel=1e-6)
    high = np.array([1e9])
    assert budget.timing_source(lp, high, np.array([1e-27]))[0] < timing[0] * 1e-6


# ------------------------------------------------------------------------------
# ring through its ISF
# ------------------------------------------------------------------------------
POINTS = 200
PHASE = np.arange(POINTS) / POINTS


def test_isf_sine_plus_offset_gives_the_white_and_flicker_forms():
    # L(f) = Gamma_rms^2 S_i / (2 (2 pi f)^2) and Gamma_dc^2 K / (2 f (2 pi f)^2), from A General Theory
    # of Phase Noise in Electrical Oscillators (the ISF and its flicker upconversion)
    offset, amplitude, white, flicker = 2e11, 8e11, 4e-24, 3e-18
    isf = (offset + amplitude * np.sin(2 * np.pi * PHASE))[None, :]
    f = np.array([1e6, 1e7])
    weak = free_running()
    only_white = budget.ring_source(weak, f, isf, [(0, np.full(POINTS, white), np.zeros(POINTS))], F0)
    only_flicker = budget.ring_source(weak, f, isf, [(0, np.zeros(POINTS), np.full(POINTS, flicker))], F0)
    rms2 = offset ** 2 + amplitude ** 2 / 2
    assert close(only_white / 2, rms2 * white / (2 * (2 * np.pi * f) ** 2), rtol=1e-6)
    assert close(only_flicker / 2, offset ** 2 * flicker / (2 * f * (2 * np.pi * f) ** 2), rtol=1e-6)

    both = budget.ring_source(weak, f, isf, [(0, np.full(POINTS, white), np.full(POINTS, flicker))], F0)
    assert close(both, only_white + only_flicker, rtol=1e-9)
    half = budget.ring_source(weak, f, isf, [(0, np.full(POINTS, white), np.zeros(POINTS))], F0 / 2)
    assert close(half, 4 * only_white, rtol=1e-12)


def test_isf_weights_a_cyclostationary_source_by_its_own_window():
    # white current only while the ISF is positive: the mean of Gamma^2 over that half
    amplitude, white = 1e12, 1e-24
    isf = (amplitude * np.sin(2 * np.pi * (PHASE + 0.5 / POINTS)))[None, :]
    window = np.where(isf[0] > 0, white, 0.0)
    f = np.array([1e6])
    phase = budget.ring_source(free_running(), f, isf, [(0, window, np.zeros(POINTS))], F0)
    assert phase[0] == pytest.approx(amplitude ** 2 / 4 * white / (2 * np.pi * f[0]) ** 2, rel=1e-6)


def test_one_source_on_three_nodes_adds_in_amplitude():
    shape = 1e12 * (0.3 + np.sin(2 * np.pi * PHASE))
    equal = np.vstack([shape, shape, shape])
    white, flicker = np.full(POINTS, 1e-24), np.full(POINTS, 1e-18)
    f = np.array([1e6, 1e7])
    weak = free_running()
    shared = budget.ring_source(weak, f, equal, [((0, 1, 2), white, flicker)], F0)
    apart = budget.ring_source(weak, f, equal, [(node, white, flicker) for node in range(3)], F0)
    single = budget.ring_source(weak, f, equal, [(1, white, flicker)], F0)
    assert close(apart, 3 * single, rtol=1e-12)
    assert close(shared, 3 * apart, rtol=1e-12)

    turns = np.vstack([np.sin(2 * np.pi * (PHASE + k / 3)) for k in range(3)]) * 1e12
    cancelled = budget.ring_source(weak, f, turns, [((0, 1, 2), white, flicker)], F0)
    assert np.all(cancelled < 1e-12 * budget.ring_source(weak, f, turns, [(0, white, flicker)], F0))


def test_ring_source_passes_through_the_error_function():
    isf = np.full((1, POINTS), 1e12)
    device = [(0, np.full(POINTS, 1e-24), np.zeros(POINTS))]
    f = np.array([1e3, 1e5, 1e8])
    ratio = budget.ring_source(loop(), f, isf, device, F0) / budget.ring_source(free_running(), f, isf, device, F0)
    transfer = np.abs(budget.error_function(loop(), f) / budget.error_function(free_running(), f)) ** 2
    assert close(ratio, transfer, rtol=1e-9)


# ------------------------------------------------------------------------------
# jitter and budget
# ------------------------------------------------------------------------------
def test_jitter_of_a_flat_density():
    flat = np.full(GRID.size, 1e-12)
    expected = math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * np.pi * F0)
    assert budget.jitter_s(GRID, flat, F0) == pytest.approx(expected, rel=1e-9)
    assert budget.jitter_s(GRID, flat, 2 * F0) == pytest.approx(expected / 2, rel=1e-9)
    assert budget.jitter_s(GRID, flat, F0, low=1e5, high=1e6) == pytest.approx(
        math.sqrt(1e-12 * 9e5) / (2 * np.pi * F0), rel=1e-9)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_budget_shares_sum_to_one_and_name_the_largest(order):
    levels = {"small": 1e-13, "large": 3e-13}
    sources = {name: np.full(GRID.size, levels[name]) for name in order}
    total, shares = budget.budget(GRID, sources, F0)
    assert sum(shares.values()) == pytest.approx(1, abs=1e-12)
    assert max(shares, key=shares.get) == "large"
    assert shares["large"] == pytest.approx(0.75, rel=1e-9)
    assert total == pytest.approx(math.sqrt(4e-13 * (25e6 - 10e3)) / (2 * np.pi * F0), rel=1e-9)


def test_plot_writes_a_png(tmp_path):
    sources = {"ring": budget.r1_source(loop(), GRID, 300.0),
               "chain": budget.vctrl_source(loop(), GRID, np.full(GRID.size, 1e-13))}
    path = budget.plot(tmp_path / "budget.png", GRID, sources, F0)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------
# garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("change", [dict(icp_a=-1e-6), dict(kvco_hz_per_v=0.0), dict(c2_f=float("nan")),
                                    dict(delay_s=-1e-9), dict(ratio="sixteen")])
def test_a_garbled_loop_raises(change):
    with pytest.raises(ValueError):
        loop(**change)


@pytest.mark.parametrize("grid", [np.array([]), np.array([1e3, np.nan]), np.array([1e4, 1e3]),
                                  np.array([-1.0, 1e3]), np.ones((2, 2))])
def test_a_garbled_grid_raises(grid):
    with pytest.raises(ValueError):
        budget.open_loop(loop(), grid)


@pytest.mark.parametrize("density", [np.full(GRID.size, np.nan), np.full(GRID.size, -1e-12),
                                     np.full(GRID.size - 1, 1e-12), np.array([])])
def test_a_garbled_density_raises(density):
    for call in (lambda: budget.vctrl_source(loop(), GRID, density),
                 lambda: budget.pump_source(loop(), GRID, density, 0.1),
                 lambda: budget.timing_source(loop(), GRID, density),
                 lambda: budget.jitter_s(GRID, density, F0),
                 lambda: budget.budget(GRID, {"bad": density}, F0)):
        with pytest.raises(ValueError):
            call()


def test_garbled_ring_input_raises():
    isf = np.ones((3, POINTS))
    good = (0, np.ones(POINTS), np.ones(POINTS))
    f = np.array([1e6])
    for isf_bad, devices in [(isf, []), (isf, [(3, *good[1:])]), (isf, [((0, 5), *good[1:])]),
                             (isf, [(0, np.ones(POINTS - 1), np.ones(POINTS))]),
                             (isf, [(0, np.ones(POINTS), -np.ones(POINTS))]), (isf, [(0, np.ones(POINTS))]),
                             (np.ones(POINTS), [good]), (np.full((3, POINTS), np.nan), [good]),
                             (np.ones((0, 0)), [good]), (isf, [(0.5, *good[1:])])]:
        with pytest.raises(ValueError):
            budget.ring_source(loop(), f, isf_bad, devices, F0)


def test_other_garbled_input_raises():
    with pytest.raises(ValueError):
        budget.pump_source(loop(), GRID, np.ones(GRID.size), 1.5)
    with pytest.raises(ValueError):
        budget.r1_source(loop(), GRID, -1.0)
    with pytest.raises(ValueError):
        budget.jitter_s(np.logspace(5, 9, 100), np.ones(100), F0)
    with pytest.raises(ValueError):
        budget.budget(GRID, {}, F0)
    with pytest.raises(ValueError):
        budget.budget(GRID, {"none": np.zeros(GRID.size)}, F0)


# ------------------------------------------------------------------------------
# against the loop model in Icarus
# ------------------------------------------------------------------------------
CROSS_CHECK = [1e4, 3e5, 2.2e6, 1.5e7, 2e8]


def icarus_bench(lp):
    probes = "\n".join(
        f'    $display("point %.17e %.17e", magnitude(k, tz, tp, {lp.lag_s!r}, {2 * np.pi * f!r}),'
        f' phase(tz, tp, {lp.lag_s!r}, {lp.delay_s!r}, {2 * np.pi * f!r}));' for f in CROSS_CHECK)
    return f"""`timescale 1ns/1fs
module tb;
  import caylock_loop_gain::*;
  real k, tz, tp, bw, pm, pm_continuous, f3db, peaking;
  initial begin
    k = {lp.icp_a!r} * {lp.kvco_hz_per_v!r} / ({lp.ratio!r} * ({lp.c1_f!r} + {lp.c2_f!r}));
    tz = {lp.r1_ohm!r} * {lp.c1_f!r};
    tp = tz * {lp.c2_f!r} / ({lp.c1_f!r} + {lp.c2_f!r});
{probes}
    figures({lp.icp_a!r}, {lp.kvco_hz_per_v!r}, {lp.r1_ohm!r}, {lp.c1_f!r}, {lp.c2_f!r}, {lp.ratio!r},
            {lp.delay_s!r}, {lp.lag_s!r}, bw, pm, pm_continuous, f3db, peaking);
    $display("figures %.17e %.17e %.17e %.17e", bw, pm, f3db, peaking);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("change", [dict(), dict(icp_a=100e-6, kvco_hz_per_v=160e6, ratio=20, lag_s=2e-9)])
def test_open_loop_matches_the_model_in_icarus(tmp_path, change):
    lp = loop(**change)
    (tmp_path / "tb.sv").write_text(icarus_bench(lp))
    image = model.compile_bench(tmp_path, "tb", [model.MODEL / "caylock_loop_gain.sv", tmp_path / "tb.sv"], "tb")
    lines = [line.split()[1:] for line in model.simulate(image, [], tmp_path, "tb.log").splitlines()]
    points = np.array([[float(x) for x in words] for words in lines if len(words) == 2])
    (bw, pm, f3db, peaking), = [[float(x) for x in words] for words in lines if len(words) == 4]
    assert points.shape == (len(CROSS_CHECK), 2)

    icarus = points[:, 0] * np.exp(1j * points[:, 1])
    assert close(budget.open_loop(lp, np.array(CROSS_CHECK)), icarus, rtol=1e-9)

    crossing = budget.open_loop(lp, np.array([bw]))[0]
    assert abs(crossing) == pytest.approx(1, abs=1e-6)
    assert 180 + np.degrees(np.angle(crossing)) == pytest.approx(pm, abs=1e-4)
    assert abs(budget.closed_loop(lp, np.array([f3db]))[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    fine = np.logspace(np.log10(bw / 100), np.log10(bw * 100), 4001)
    assert 20 * np.log10(max(1, np.abs(budget.closed_loop(lp, fine)).max())) == pytest.approx(peaking, abs=1e-3)
