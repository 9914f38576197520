// -----------------------------------------------------------------------------
// caylock_oscillator.sv    ring oscillator from measured tuning curves
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module caylock_oscillator (
  input  logic       en,
  input  logic       vco_en,
  input  logic [2:0] band,
  input  real        freq_scale,
  input  real        gain_scale,
  output logic       ck,
  output real        freq_hz
);
  import caylock_params::*;

  localparam int  BANDS  = 8;
  localparam int  POINTS = 48;
  localparam real PIVOT_V = 0.9;

  // A step plans at most one edge, so fewer than two steps a cycle drop edges.
  int steps_per_cycle = 8;

  // tuning curves and their shape-preserving slopes
  real volts [BANDS][POINTS];
  real hz    [BANDS][POINTS];
  real slope [BANDS][POINTS];
  int  count [BANDS];

  // control lag: the ring follows VCTRL through its bias mirrors
  real lag;
  real v_ring, v_last;

  // bias filter after VCO_EN
  real bias_tau, bias_step;
  bit  bias_step_known;
  real released_at;
  bit  settling;
  bit  bias_fresh;

  // phase state
  real phase, t_last, f_last;
  bit  running;
  logic [2:0] band_in_use;
  int  half_cycles;
  int  edge_generation;
  bit  ready;

  // ---------------------------------------------------------------------------
  // Tables
  // ---------------------------------------------------------------------------
  initial begin
    int rows_found, b;
    real code, v, f, unused;

    rows_found = rows("vco_band_vctrl_v_freq_hz");
    for (int n = 0; n < rows_found; n++) begin
      row("vco_band_vctrl_v_freq_hz", n, 3, code, v, f, unused);
      b = $rtoi(code);
      if (b < 0 || b >= BANDS || code != b)
        $fatal(1, "caylock_model: tuning row %0d names band %g", n, code);
      if (count[b] == POINTS)
        $fatal(1, "caylock_model: band %0d has more than %0d tuning points", b, POINTS);
      if (count[b] > 0 && !(v > volts[b][count[b] - 1] && f > hz[b][count[b] - 1]))
        $fatal(1, "caylock_model: band %0d must rise in VCTRL and in frequency at %g V", b, v);
      if (!(f > 0.0))
        $fatal(1, "caylock_model: band %0d has a frequency of %g Hz at %g V", b, f, v);
      volts[b][count[b]] = v;
      hz[b][count[b]] = f;
      count[b]++;
    end
    for (int k = 0; k < BANDS; k++) begin
      if (count[k] < 3)
        $fatal(1, "caylock_model: band %0d has %0d tuning points, fewer than 3", k, count[k]);
      slopes(k);
    end

    if ($value$plusargs("steps_per_cycle=%d", steps_per_cycle) && steps_per_cycle < 2)
      $fatal(1, "caylock_model: %0d steps a ring cycle, fewer than 2", steps_per_cycle);

    lag = value("vco_lag_s");
    if (lag < 0.0)
      $fatal(1, "caylock_model: the ring's control lag must not be negative");

    // The release step and the bias filter's settling are needed only when
    // VCO_EN follows a rising EN.
    bias_step_known = has("bias_release_step");
    bias_tau = 0.0;
    bias_step = 0.0;
    if (bias_step_known) begin
      bias_tau = value("bias_filter_tau_s");
      bias_step = value("bias_release_step");
      if (!(bias_tau > 0.0) || bias_step <= -1.0)
        $fatal(1, "caylock_model: bias filter settling %g s, step %g", bias_tau, bias_step);
    end

    ck = 1'b0;
    freq_hz = 0.0;
    running = 1'b0;
    phase = 0.0;
    t_last = 0.0;
    f_last = 0.0;
    v_ring = 0.0;
    v_last = 0.0;
    half_cycles = 0;
    settling = 1'b0;
    ready = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Monotone cubic interpolation (Fritsch and Butland slopes)
  // ---------------------------------------------------------------------------
  task automatic slopes(input int b);
    int last;
    real h0, h1, d0, d1, w0, w1, end_slope;
    last = count[b] - 1;
    for (int k = 1; k < last; k++) begin
      h0 = volts[b][k] - volts[b][k - 1];
      h1 = volts[b][k + 1] - volts[b][k];
      d0 = (hz[b][k] - hz[b][k - 1]) / h0;
      d1 = (hz[b][k + 1] - hz[b][k]) / h1;
      w0 = 2.0 * h1 + h0;
      w1 = h1 + 2.0 * h0;
      slope[b][k] = (w0 + w1) / (w0 / d0 + w1 / d1);
    end

    // ends: three-point estimate, kept within three times the end secant
    for (int side = 0; side < 2; side++) begin
      int k0, k1, k2;
      k0 = side ? last : 0;
      k1 = side ? last - 1 : 1;
      k2 = side ? last - 2 : 2;
      h0 = volts[b][k1] - volts[b][k0];
      h1 = volts[b][k2] - volts[b][k1];
      d0 = (hz[b][k1] - hz[b][k0]) / h0;
      d1 = (hz[b][k2] - hz[b][k1]) / h1;
      end_slope = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
      if (end_slope < 0.0)
        end_slope = 0.0;
      else if (end_slope > 3.0 * d0)
        end_slope = 3.0 * d0;
      slope[b][k0] = end_slope;
    end
  endtask

  // Frequency of a band's tuning curve at v, straight beyond the sweep and
  // never below a quarter of its lowest point
  function automatic real curve(input int b, input real v);
    int last, k;
    real h, t, f;
    last = count[b] - 1;
    if (v <= volts[b][0])
      f = hz[b][0] + slope[b][0] * (v - volts[b][0]);
    else if (v >= volts[b][last])
      f = hz[b][last] + slope[b][last] * (v - volts[b][last]);
    else begin
      k = 0;
      while (v > volts[b][k + 1]) k++;
      h = volts[b][k + 1] - volts[b][k];
      t = (v - volts[b][k]) / h;
      f = (2.0 * t * t * t - 3.0 * t * t + 1.0) * hz[b][k]
        + (t * t * t - 2.0 * t * t + t) * h * slope[b][k]
        + (-2.0 * t * t * t + 3.0 * t * t) * hz[b][k + 1]
        + (t * t * t - t * t) * h * slope[b][k + 1];
    end
    return f > 0.25 * hz[b][0] ? f : 0.25 * hz[b][0];
  endfunction

  // Local gain of a band's tuning curve at v, Hz/V
  function automatic real gain(input int b, input real v);
    int last, k;
    real h, t;
    last = count[b] - 1;
    if (v <= volts[b][0])
      return slope[b][0];
    if (v >= volts[b][last])
      return slope[b][last];
    k = 0;
    while (v > volts[b][k + 1]) k++;
    h = volts[b][k + 1] - volts[b][k];
    t = (v - volts[b][k]) / h;
    return ((6.0 * t * t - 6.0 * t) * hz[b][k]
          + (3.0 * t * t - 4.0 * t + 1.0) * h * slope[b][k]
          + (-6.0 * t * t + 6.0 * t) * hz[b][k + 1]
          + (3.0 * t * t - 2.0 * t) * h * slope[b][k + 1]) / h;
  endfunction

  // VCTRL at which a band's curve gives f, by bisection
  function automatic real vctrl_for(input int b, input real f);
    real low, high, middle;
    low = volts[b][0];
    high = volts[b][count[b] - 1];
    if (f < curve(b, low) || f > curve(b, high))
      $fatal(1, "caylock_model: band %0d does not reach %g Hz", b, f);
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (curve(b, middle) < f) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // ---------------------------------------------------------------------------
  // Control lag: first-order response to VCTRL taken as linear over a step
  // ---------------------------------------------------------------------------
  function automatic real lagged(input real v_start, input real v_end, input real y, input real span);
    real slope, decay;
    if (lag <= 0.0 || span <= 0.0)
      return lag <= 0.0 ? v_end : y;
    slope = (v_end - v_start) / span;
    decay = $exp(-span / lag);
    return v_end - slope * lag + (y - v_start + slope * lag) * decay;
  endfunction

  // ---------------------------------------------------------------------------
  // Frequency now
  // ---------------------------------------------------------------------------
  function automatic real frequency(input int b, input real v, input real t);
    real pivot, f;
    pivot = curve(b, PIVOT_V);
    f = freq_scale * (pivot + gain_scale * (curve(b, v) - pivot));
    if (settling)
      f *= 1.0 + bias_step * $exp(-(t - released_at) / bias_tau);
    return f > 0.0 ? f : 0.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Bias filter: a step after VCO_EN follows a fresh EN
  // ---------------------------------------------------------------------------
  always @(posedge en)
    if ($realtime > 0) bias_fresh = 1'b1;

  // ---------------------------------------------------------------------------
  // Phase integration, driven by the model's step loop
  // ---------------------------------------------------------------------------
  task automatic toggle_after(input int generation, input real delay);
    #(delay / NS);
    if (generation == edge_generation) begin
      ck = ~ck;
      half_cycles++;
    end
  endtask

  // Phase up to t by the trapezoid rule, then the new band and enables
  task automatic advance(input real t, input real v);
    bit start;
    real y;
    y = running ? lagged(v_last, v, v_ring, t - t_last) : v;
    if (running && t > t_last)
      phase += 0.5 * (t - t_last) * (f_last + frequency(band_in_use, y, t));
    v_ring = y;
    v_last = v;
    edge_generation++;

    // edges that the plan placed late
    if (running && phase >= 0.5 * (half_cycles + 1)) begin
      ck = ~ck;
      half_cycles++;
    end

    start = !running && en === 1'b1 && vco_en === 1'b1;
    running = en === 1'b1 && vco_en === 1'b1 && !$isunknown(band);
    if (start) begin
      phase = 0.0;
      half_cycles = 0;
      ck = 1'b0;
      settling = bias_fresh;
      bias_fresh = 1'b0;
      if (settling && !bias_step_known)
        $fatal(1, "caylock_model: the parameter file lacks bias_release_step, which a start after EN needs");
      released_at = t;
    end
    if (!running)
      ck = 1'b0;
    band_in_use = band;
    t_last = t;
    f_last = running ? frequency(band_in_use, v_ring, t) : 0.0;
    freq_hz = f_last;
  endtask

  // Step length, a fixed share of the present cycle
  function automatic real step_length();
    return 1.0 / (steps_per_cycle * f_last);
  endfunction

  // Predicted phase at the step's end; the next half-cycle edge inside the
  // step is placed by interpolation with the frequency linear in time
  task automatic plan(input real t_end, input real v_end);
    real span, f_end, p_end, need, a, b, when;
    if (!running || f_last <= 0.0)
      return;
    span = t_end - t_last;
    f_end = frequency(band_in_use, lagged(v_last, v_end, v_ring, span), t_end);
    p_end = phase + 0.5 * span * (f_last + f_end);
    need = 0.5 * (half_cycles + 1) - phase;
    if (phase + need > p_end)
      return;
    a = 0.5 * (f_end - f_last) / span;
    b = f_last;
    if (a * need > -0.2 * b * b && a != 0.0)
      when = 2.0 * need / (b + $sqrt(b * b + 4.0 * a * need));
    else
      when = need / b;
    fork toggle_after(edge_generation, when); join_none
  endtask

endmodule
