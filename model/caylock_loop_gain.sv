// -----------------------------------------------------------------------------
// caylock_loop_gain.sv    open- and closed-loop figures of the loop
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

package caylock_loop_gain;

  localparam real PI = 3.14159265358979323846;

  // L(s) = Icp Kvco Z(s) / (N s) e^(-s delay) / (1 + s lag), with
  // Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))), so
  // L(s) = k (1 + s tz) / (s^2 (1 + s tp) (1 + s lag)) e^(-s delay)
  // with k = Icp Kvco / (N (C1 + C2)), tz = R1 C1 and tp = R1 C1 C2 / (C1 + C2).
  // delay is the detector's sampling delay and lag the ring's control lag.
  function automatic real magnitude(input real k, input real tz, input real tp, input real lag,
                                    input real w);
    return k / (w * w) * $sqrt(1.0 + (w * tz) * (w * tz))
           / $sqrt((1.0 + (w * tp) * (w * tp)) * (1.0 + (w * lag) * (w * lag)));
  endfunction

  // phase in radians, -pi at low frequency
  function automatic real phase(input real tz, input real tp, input real lag, input real delay,
                                input real w);
    return -PI + $atan(w * tz) - $atan(w * tp) - $atan(w * lag) - w * delay;
  endfunction

  // |L| falls monotonically, so the crossover is found by bisection in log w
  function automatic real crossover(input real k, input real tz, input real tp, input real lag);
    real low, high, middle;
    low = $ln(2.0 * PI * 1.0e3);
    high = $ln(2.0 * PI * 1.0e10);
    if (magnitude(k, tz, tp, lag, $exp(low)) < 1.0 || magnitude(k, tz, tp, lag, $exp(high)) > 1.0)
      $fatal(1, "caylock_loop_gain: no crossover between 1 kHz and 10 GHz");
    repeat (80) begin
      middle = 0.5 * (low + high);
      if (magnitude(k, tz, tp, lag, $exp(middle)) > 1.0) low = middle;
      else high = middle;
    end
    return $exp(0.5 * (low + high));
  endfunction

  // |L / (1 + L)|
  function automatic real closed(input real k, input real tz, input real tp, input real lag,
                                 input real delay, input real w);
    real m, p, re, im;
    m = magnitude(k, tz, tp, lag, w);
    p = phase(tz, tp, lag, delay, w);
    re = 1.0 + m * $cos(p);
    im = m * $sin(p);
    return m / $sqrt(re * re + im * im);
  endfunction

  // Icp (A), Kvco (Hz/V), R1 (ohm), C1 and C2 (F), N, the sampling delay and
  // the ring's lag (s) give bw (Hz), the phase margin with the delay and the
  // lag and the continuous-time one without either (deg), the closed-loop
  // -3 dB frequency (Hz) and its peaking (dB).
  task automatic figures(input real icp, input real kvco, input real r1, input real c1,
                         input real c2, input real n, input real delay, input real lag,
                         output real bw_hz, output real pm_deg, output real pm_continuous_deg,
                         output real f3db_hz, output real peaking_db);
    real k, tz, tp, wc, w, step, peak, h, low, high, middle, half_power;
    if (!(icp > 0.0 && kvco > 0.0 && r1 > 0.0 && c1 > 0.0 && c2 > 0.0 && n > 0.0 && delay >= 0.0
          && lag >= 0.0))
      $fatal(1, "caylock_loop_gain: Icp %g A, Kvco %g Hz/V, R1 %g, C1 %g, C2 %g, N %g, delay %g, lag %g",
             icp, kvco, r1, c1, c2, n, delay, lag);
    k = icp * kvco / (n * (c1 + c2));
    tz = r1 * c1;
    tp = r1 * c1 * c2 / (c1 + c2);

    wc = crossover(k, tz, tp, lag);
    bw_hz = wc / (2.0 * PI);
    pm_deg = 180.0 + phase(tz, tp, lag, delay, wc) * 180.0 / PI;
    pm_continuous_deg = 180.0 + phase(tz, tp, 0.0, 0.0, crossover(k, tz, tp, 0.0)) * 180.0 / PI;

    // scan 1/100 to 100 times the crossover, 200 points a decade
    half_power = 1.0 / $sqrt(2.0);
    peak = 0.0;
    low = 0.0;
    step = $pow(10.0, 1.0 / 200.0);
    w = wc / 100.0;
    while (w < wc * 100.0) begin
      h = closed(k, tz, tp, lag, delay, w);
      if (h > peak) peak = h;
      if (h >= half_power) low = w;
      w *= step;
    end
    if (low == 0.0 || low * step >= wc * 100.0)
      $fatal(1, "caylock_loop_gain: no closed-loop -3 dB point within 100 times the crossover");
    high = low * step;
    repeat (60) begin
      middle = $sqrt(low * high);
      if (closed(k, tz, tp, lag, delay, middle) >= half_power) low = middle;
      else high = middle;
    end
    f3db_hz = $sqrt(low * high) / (2.0 * PI);
    peaking_db = 20.0 * $log10(peak > 1.0 ? peak : 1.0);
  endtask

endpackage
