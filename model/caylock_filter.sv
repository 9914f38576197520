// -----------------------------------------------------------------------------
// caylock_filter.sv    R1-C1-C2 loop filter and force amplifier
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module caylock_filter (
  input  logic       en,
  input  logic       force_on,
  input  logic [2:0] fsel,
  input  real        current,
  output real        vctrl,
  output real        vc1
);
  import caylock_params::*;

  localparam int TAPS = 5;

  // lpf's R1, and the capacitance on VC1 and VCTRL with every load
  real r1, c1, c2;

  // vforce
  real vdd;
  real tap_ratio [TAPS];
  real force_tau;
  real limit_up, limit_dn;
  real release_vctrl, release_vc1;
  bit  force_known;

  // state at time t0
  real t0, v2, v1;
  real i_in;
  bit  forcing;
  real target;
  int  changes;
  bit  ready;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  initial begin
    real fsel_code, ratio, unused;

    r1            = value("lpf_r1_ohm");
    c1            = value("loop_c1_f");
    c2            = value("loop_c2_f");
    vdd           = value("vdd_v");
    if (!(r1 > 0.0 && c1 > 0.0 && c2 > 0.0 && vdd > 0.0))
      $fatal(1, "caylock_model: R1, C1, C2 and VDD must be positive");

    // The force path is needed only when FORCE is asserted.
    force_known = has("force_tau_s") || has("force_fsel_ratio");
    if (force_known) begin
      force_tau     = value("force_tau_s");
      limit_up      = value("force_limit_up_a");
      limit_dn      = value("force_limit_dn_a");
      release_vctrl = value("force_release_vctrl_v");
      release_vc1   = value("force_release_vc1_v");
      if (!(force_tau > 0.0 && limit_up > 0.0 && limit_dn > 0.0))
        $fatal(1, "caylock_model: the force amplifier's settling and current limits must be positive");
      if (rows("force_fsel_ratio") != TAPS)
        $fatal(1, "caylock_model: the parameter file must give %0d force taps", TAPS);
      for (int n = 0; n < TAPS; n++) begin
        row("force_fsel_ratio", n, 2, fsel_code, ratio, unused, unused);
        if (fsel_code != n || !(ratio > 0.0 && ratio < 1.0))
          $fatal(1, "caylock_model: force tap row %0d reads %g, %g", n, fsel_code, ratio);
        tap_ratio[n] = ratio;
      end
    end

    t0 = 0.0;
    v2 = 0.0;
    v1 = 0.0;
    i_in = 0.0;
    forcing = 1'b0;
    target = 0.0;
    vctrl = v2;
    vc1 = v1;
    ready = 1'b1;
  end

  // VCTRL and VC1 set at time zero, as an initial condition of a deck
  task automatic preset(input real volts);
    if (!(volts >= 0.0 && volts <= vdd))
      $fatal(1, "caylock_model: a preset of %g V lies outside the rails", volts);
    v2 = volts;
    v1 = volts;
    vctrl = v2;
    vc1 = v1;
    changes++;
  endtask

  // ---------------------------------------------------------------------------
  // Free filter: exact solution for a constant current
  // ---------------------------------------------------------------------------
  // The charge on C1 + C2 grows with the current, and the voltage across R1
  // relaxes with the time constant of R1 and C1 in series with C2.
  function automatic real across_r1(input real dt, input real vc2_v, input real vc1_v);
    real settled;
    settled = i_in * r1 * c1 / (c1 + c2);
    return settled + (vc2_v - vc1_v - settled) * $exp(-dt * (c1 + c2) / (r1 * c1 * c2));
  endfunction

  function automatic real free_vc1(input real dt, input real vc2_v, input real vc1_v);
    real charge;
    charge = c1 * vc1_v + c2 * vc2_v + i_in * dt;
    return (charge - c2 * across_r1(dt, vc2_v, vc1_v)) / (c1 + c2);
  endfunction

  function automatic real free_vc2(input real dt, input real vc2_v, input real vc1_v);
    return free_vc1(dt, vc2_v, vc1_v) + across_r1(dt, vc2_v, vc1_v);
  endfunction

  // ---------------------------------------------------------------------------
  // Forced filter: amplifier with slew limits, R1 bypassed
  // ---------------------------------------------------------------------------
  // C dV/dt = clamp(G (target - V), -limit_dn, limit_up) + I, with G = C / tau.
  // Each region has a closed form; a run crosses at most two region edges.
  function automatic real forced_response(input real dt, input real v);
    real total, gain, low_edge, high_edge, settle_to, rate, left, hit, v_end;
    total     = c1 + c2;
    gain      = total / force_tau;
    low_edge  = target - limit_up / gain;
    high_edge = target + limit_dn / gain;
    settle_to = target + i_in / gain;
    left      = dt;
    for (int segment = 0; segment < 4; segment++) begin
      if (v < low_edge || (v <= low_edge && settle_to <= low_edge)) begin
        rate = (limit_up + i_in) / total;
        if (rate > 0.0 && v < low_edge) begin
          hit = (low_edge - v) / rate;
          if (hit < left) begin
            v = low_edge;
            left -= hit;
            continue;
          end
        end
        return v + rate * left;
      end else if (v > high_edge || (v >= high_edge && settle_to >= high_edge)) begin
        rate = (i_in - limit_dn) / total;
        if (rate < 0.0 && v > high_edge) begin
          hit = (high_edge - v) / rate;
          if (hit < left) begin
            v = high_edge;
            left -= hit;
            continue;
          end
        end
        return v + rate * left;
      end else begin
        v_end = settle_to + (v - settle_to) * $exp(-left / force_tau);
        if (settle_to > low_edge && settle_to < high_edge)
          return v_end;
        if (settle_to <= low_edge && v_end > low_edge)
          return v_end;
        if (settle_to >= high_edge && v_end < high_edge)
          return v_end;
        hit = force_tau * $ln((v - settle_to) / ((settle_to <= low_edge ? low_edge : high_edge) - settle_to));
        v = settle_to <= low_edge ? low_edge : high_edge;
        left -= hit;
      end
    end
    return v;
  endfunction

  // ---------------------------------------------------------------------------
  // State at time t, from the state at t0
  // ---------------------------------------------------------------------------
  function automatic real vctrl_at(input real t);
    if (t <= t0)
      return v2;
    return forcing ? forced_response(t - t0, v2) : free_vc2(t - t0, v2, v1);
  endfunction

  function automatic real vc1_at(input real t);
    if (t <= t0)
      return v1;
    return forcing ? forced_response(t - t0, v2) : free_vc1(t - t0, v2, v1);
  endfunction

  // Nothing on the filter drives it past a rail, since the pump's current falls
  // to nothing there, so what a step's constant current carries past is dropped.
  function automatic real within_rails(input real v);
    return v > vdd ? vdd : (v < 0.0 ? 0.0 : v);
  endfunction

  task automatic settle(input real t);
    real vc2_v;
    if (t > t0) begin
      vc2_v = vctrl_at(t);
      v1 = within_rails(vc1_at(t));
      v2 = within_rails(vc2_v);
      t0 = t;
    end
    vctrl = v2;
    vc1 = v1;
  endtask

  // ---------------------------------------------------------------------------
  // Events: pump current, force and tap
  // ---------------------------------------------------------------------------
  function automatic real tap(input logic [2:0] select);
    return tap_ratio[select > 3'd4 ? 4 : select] * vdd;
  endfunction

  always @(current or force_on or fsel or en) begin
    bit now_forcing;
    settle($realtime * NS);
    i_in = current;
    now_forcing = (force_on === 1'b1) && (en === 1'b1);
    if (now_forcing && !force_known)
      $fatal(1, "caylock_model: the parameter file lacks force_tau_s and the force taps, which FORCE needs");
    if (now_forcing && !forcing) begin
      // bypass closes: C1 and C2 share their charge
      v2 = (c1 * v1 + c2 * v2) / (c1 + c2);
      v1 = v2;
    end else if (!now_forcing && forcing) begin
      v2 = within_rails(v2 + release_vctrl);
      v1 = within_rails(v1 + release_vc1);
    end
    forcing = now_forcing;
    if (!$isunknown(fsel))
      target = tap(fsel);
    vctrl = v2;
    vc1 = v1;
    changes++;
  end

endmodule
