// -----------------------------------------------------------------------------
// caylock_pump.sv    charge pump current from measured tables
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module caylock_pump (
  input  logic       en,
  input  logic       cp_en,
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] icp,
  input  bit         off,
  input  real        vctrl,
  output real        current
);
  import caylock_params::*;

  localparam int  CODES          = 16;
  localparam int  POINTS         = 32;
  localparam real RAIL_TOLERANCE = 1.0e-6;

  real vdd;
  real volts [POINTS];
  real up_a  [CODES][POINTS];
  real dn_a  [CODES][POINTS];
  int  count;
  real wake_up [CODES];
  real wake_dn [CODES];
  real wake_up_now, wake_dn_now;
  real enabled_at;
  int  wake_generation;
  bit  wake_known;

  // ---------------------------------------------------------------------------
  // Tables
  // ---------------------------------------------------------------------------
  initial begin
    int rows_found, code, index;
    real c, v, i_up, i_dn;
    bit seen [CODES];

    rows_found = rows("pump_code_vctrl_v_up_a_dn_a");
    count = 0;
    for (int n = 0; n < rows_found; n++) begin
      row("pump_code_vctrl_v_up_a_dn_a", n, 4, c, v, i_up, i_dn);
      code = $rtoi(c);
      if (code < 0 || code >= CODES || c != code)
        $fatal(1, "caylock_model: pump row %0d names code %g", n, c);
      if (code == 0) begin
        if (count == POINTS)
          $fatal(1, "caylock_model: more than %0d pump voltages", POINTS);
        if (count > 0 && !(v > volts[count - 1]))
          $fatal(1, "caylock_model: pump voltages must rise, %g V follows %g V", v, volts[count - 1]);
        volts[count] = v;
        count++;
      end
    end
    if (count < 3)
      $fatal(1, "caylock_model: the pump table needs three voltages or more, not %0d", count);

    // The table must reach both rails, where the pump's current falls to nothing.
    vdd = value("vdd_v");
    if (volts[0] > RAIL_TOLERANCE || volts[count - 1] < vdd - RAIL_TOLERANCE || volts[count - 1] > vdd + RAIL_TOLERANCE)
      $fatal(1, "caylock_model: the pump table runs from %g to %g V, not from 0 V to the %g V rail",
             volts[0], volts[count - 1], vdd);

    for (int n = 0; n < rows_found; n++) begin
      row("pump_code_vctrl_v_up_a_dn_a", n, 4, c, v, i_up, i_dn);
      code = $rtoi(c);
      index = -1;
      for (int k = 0; k < count; k++)
        if (volts[k] == v) index = k;
      if (index < 0)
        $fatal(1, "caylock_model: pump code %0d is measured at %g V, off the code 0 grid", code, v);
      if (i_up < 0.0 || i_dn < 0.0)
        $fatal(1, "caylock_model: pump code %0d has a negative current at %g V", code, v);
      up_a[code][index] = i_up;
      dn_a[code][index] = i_dn;
      seen[code] = 1'b1;
    end
    for (int k = 0; k < CODES; k++)
      if (!seen[k])
        $fatal(1, "caylock_model: the pump table lacks code %0d", k);
    if (rows_found != CODES * count)
      $fatal(1, "caylock_model: the pump table has %0d rows, not %0d", rows_found, CODES * count);

    // code 0 gives no current, so only codes 1 to 15 have a wake time
    wake_known = has("pump_wake_code_up_s_dn_s");
    if (wake_known && rows("pump_wake_code_up_s_dn_s") != CODES - 1)
      $fatal(1, "caylock_model: the parameter file must give the wake time of codes 1 to %0d", CODES - 1);
    wake_up[0] = 0.0;
    wake_dn[0] = 0.0;
    for (int n = 0; wake_known && n < CODES - 1; n++) begin
      row("pump_wake_code_up_s_dn_s", n, 3, c, i_up, i_dn, v);
      if (c != n + 1 || i_up < 0.0 || i_dn < 0.0)
        $fatal(1, "caylock_model: pump wake row %0d reads code %g, %g s, %g s", n, c, i_up, i_dn);
      wake_up[n + 1] = i_up;
      wake_dn[n + 1] = i_dn;
    end
    current = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Interpolation in VCTRL, rail to rail
  // ---------------------------------------------------------------------------
  function automatic real lookup(input bit sink, input int code, input real v);
    real weight;
    if (v <= volts[0])
      return sink ? dn_a[code][0] : up_a[code][0];
    for (int k = 1; k < count; k++)
      if (v <= volts[k]) begin
        weight = (v - volts[k - 1]) / (volts[k] - volts[k - 1]);
        return sink ? dn_a[code][k - 1] + weight * (dn_a[code][k] - dn_a[code][k - 1])
                    : up_a[code][k - 1] + weight * (up_a[code][k] - up_a[code][k - 1]);
      end
    return sink ? dn_a[code][count - 1] : up_a[code][count - 1];
  endfunction

  function automatic real source_current(input int code, input real v);
    return lookup(1'b0, code, v);
  endfunction

  function automatic real sink_current(input int code, input real v);
    return lookup(1'b1, code, v);
  endfunction

  // ---------------------------------------------------------------------------
  // Wake after CP_EN
  // ---------------------------------------------------------------------------
  // A pump enabled at time zero counts as awake, as in an operating point.
  initial enabled_at = -1.0;

  task automatic wake_after(input real delay);
    #(delay / NS);
    wake_generation++;
  endtask

  always @(posedge cp_en)
    if ($realtime > 0) begin
      if (!wake_known)
        $fatal(1, "caylock_model: the parameter file lacks the pump wake times, which CP_EN after time zero needs");
      enabled_at = $realtime * NS;
      wake_up_now = $isunknown(icp) ? 0.0 : wake_up[icp];
      wake_dn_now = $isunknown(icp) ? 0.0 : wake_dn[icp];
      fork
        wake_after(wake_up_now);
        wake_after(wake_dn_now);
      join_none
    end

  function automatic bit awake(input real wake);
    return enabled_at < 0.0 || $realtime * NS >= enabled_at + wake - 1.0e-18;
  endfunction

  // ---------------------------------------------------------------------------
  // Current into VCTRL, fixed at each event
  // ---------------------------------------------------------------------------
  // VCTRL is among the events, so a held UP or DN follows the table's fall
  // towards the rails at each step of the model.
  always @(up or dn or icp or en or cp_en or off or wake_generation or vctrl) begin
    real total;
    total = 0.0;
    if (en === 1'b1 && cp_en === 1'b1 && !off && !$isunknown(icp)) begin
      if (up === 1'b1 && awake(wake_up_now)) total += source_current(icp, vctrl);
      if (dn === 1'b1 && awake(wake_dn_now)) total -= sink_current(icp, vctrl);
    end
    current = total;
  end

endmodule
