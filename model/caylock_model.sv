// -----------------------------------------------------------------------------
// caylock_model.sv    behavioural loop model of the caylock PLL
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module caylock_model (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       rstb,
  input  logic       vco_en,
  input  logic       cp_en,
  input  logic       force_on,
  input  logic [2:0] fsel,
  input  logic [2:0] band,
  input  logic [3:0] icp,
  input  logic [2:0] s,
  output logic       fb,
  output logic       wide
);
  import caylock_params::*;
  import caylock_loop_gain::figures;

  // ---------------------------------------------------------------------------
  // Test hooks
  // ---------------------------------------------------------------------------
  real freq_scale = 1.0;
  real gain_scale = 1.0;
  bit  pump_off   = 1'b0;
  real vctrl, vc1, freq_hz;

  task automatic drop_feedback(input int count);
    divider.drop_feedback(count);
  endtask

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------
  logic up, dn, ck;
  real  pump_current, filter_vctrl, filter_vc1, osc_hz;

  caylock_detector detector (
    .ref_clk (ref_clk),
    .fb      (fb),
    .en      (en),
    .up      (up),
    .dn      (dn),
    .wide    (wide)
  );

  caylock_pump pump (
    .en      (en),
    .cp_en   (cp_en),
    .up      (up),
    .dn      (dn),
    .icp     (icp),
    .off     (pump_off),
    .vctrl   (filter_vctrl),
    .current (pump_current)
  );

  caylock_filter filter (
    .en       (en),
    .force_on (force_on),
    .fsel     (fsel),
    .current  (pump_current),
    .vctrl    (filter_vctrl),
    .vc1      (filter_vc1)
  );

  caylock_oscillator oscillator (
    .en         (en),
    .vco_en     (vco_en),
    .band       (band),
    .freq_scale (freq_scale),
    .gain_scale (gain_scale),
    .ck         (ck),
    .freq_hz    (osc_hz)
  );

  caylock_divider divider (
    .ck   (ck),
    .rstb (rstb),
    .s    (s),
    .fb   (fb)
  );

  // ---------------------------------------------------------------------------
  // Integration steps
  // ---------------------------------------------------------------------------
  // Each step brings the filter and the oscillator phase to now and plans the
  // next step. A change of the filter's current, force or tap, or of the ring's
  // band, enables or scales, cuts the planned step short.
  // While the ring is stopped, steps of 1 ns keep the filter's hooks current.
  localparam real IDLE_STEP = 1.0e-9;

  int step_generation;

  task automatic step_after(input int generation, input real delay);
    #(delay / NS);
    if (generation == step_generation)
      take_step();
  endtask

  task automatic take_step();
    real now, later, length;
    now = $realtime * NS;
    filter.settle(now);
    oscillator.advance(now, filter.vctrl);
    step_generation++;
    if (oscillator.running && oscillator.f_last > 0.0) begin
      length = oscillator.step_length();
      later = now + length;
      oscillator.plan(later, filter.vctrl_at(later));
      fork step_after(step_generation, length); join_none
    end else
      fork step_after(step_generation, IDLE_STEP); join_none
    vctrl = filter.vctrl;
    vc1 = filter.vc1;
    freq_hz = oscillator.freq_hz;
  endtask

  always @(filter.changes or band or en or vco_en or freq_scale or gain_scale)
    take_step();

  initial begin
    vctrl = 0.0;
    vc1 = 0.0;
    freq_hz = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Loop figures at a lock voltage
  // ---------------------------------------------------------------------------
  // Icp is the mean of the code's up and down currents and Kvco the band's
  // local gain, both at the lock voltage. The detector samples once a period,
  // and the ring's frequency trails VCTRL by its measured lag.
  task automatic loop_figures(input int band_code, input int pump_code, input real volts,
                              input int ratio, input real ref_period,
                              output real icp_a, output real kvco_hz_per_v,
                              output real bw_hz, output real pm_deg, output real pm_continuous_deg,
                              output real f3db_hz, output real peaking_db);
    icp_a = 0.5 * (pump.source_current(pump_code, volts) + pump.sink_current(pump_code, volts));
    kvco_hz_per_v = freq_scale * gain_scale * oscillator.gain(band_code, volts);
    figures(icp_a, kvco_hz_per_v, filter.r1, filter.c1, filter.c2, ratio, 0.5 * ref_period,
            oscillator.lag, bw_hz, pm_deg, pm_continuous_deg, f3db_hz, peaking_db);
  endtask

endmodule
