// -----------------------------------------------------------------------------
// tb_phase_step.sv    loop model on given REF edges, preset band and code
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_phase_step;
  import caylock_params::NS;

  logic       ref_clk = 1'b0;
  logic       en = 1'b1;
  logic       rstb = 1'b0;
  logic       vco_en = 1'b0;
  logic       cp_en = 1'b0;
  logic       force_on = 1'b0;
  logic [2:0] fsel = 3'd0;
  logic [2:0] band;
  logic [3:0] icp;
  logic [2:0] s;
  logic       fb;
  logic       wide;

  caylock_model dut (.*);

  real   stop, release_at, start_at, scale, period, volts, hz;
  int    out, code, ratio, pump, record_clock;
  string edges_path, out_path;
  real   ref_edges [$];

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------
  initial begin
    int fd;
    real t;
    string line;

    if (!$value$plusargs("band=%d", code)) $fatal(1, "tb_phase_step: give +band=B");
    band = code;
    if (!$value$plusargs("icp=%d", code)) $fatal(1, "tb_phase_step: give +icp=CODE");
    icp = code;
    if (!$value$plusargs("n=%d", ratio)) $fatal(1, "tb_phase_step: give +n=N");
    s = ratio - 16;
    if (!$value$plusargs("stop=%g", stop)) $fatal(1, "tb_phase_step: give +stop=SECONDS");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_phase_step: give +out=PATH");
    if (!$value$plusargs("cp_en=%d", pump)) pump = 1;
    if (!$value$plusargs("freq_scale=%g", scale)) scale = 1.0;
    if (!$value$plusargs("reset_release=%g", release_at)) release_at = 60.0e-9;
    if (!$value$plusargs("vco_en_at=%g", start_at)) start_at = 1.05e-9;
    if (!$value$plusargs("period=%g", period)) period = 20.0e-9;
    record_clock = $test$plusargs("clock");

    if ($value$plusargs("edges=%s", edges_path)) begin
      fd = $fopen(edges_path, "r");
      if (fd == 0) $fatal(1, "tb_phase_step: cannot read %s", edges_path);
      while ($fgets(line, fd))
        if ($sscanf(line, "%g", t) == 1) ref_edges.push_back(t);
      $fclose(fd);
    end

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "tb_phase_step: cannot write %s", out_path);
    cp_en = pump;
    dut.freq_scale = scale;

    // preset: a voltage, or where the band's curve gives a frequency
    wait (dut.filter.ready && dut.oscillator.ready);
    if ($value$plusargs("vctrl0=%g", volts))
      ;
    else if ($value$plusargs("preset_hz=%g", hz))
      volts = dut.oscillator.vctrl_for(band, hz);
    else
      $fatal(1, "tb_phase_step: give +vctrl0=V or +preset_hz=F");
    dut.filter.preset(volts);
    $fdisplay(out, "preset_v %.9f", volts);
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  initial begin
    #(start_at / NS) vco_en = 1'b1;
  end

  initial begin
    #(release_at / NS) rstb = 1'b1;
  end

  initial begin
    real t;
    #0;
    foreach (ref_edges[k]) begin
      t = $realtime * NS;
      #((ref_edges[k] - t) / NS) ref_clk = 1'b1;
      #(0.5 * period / NS) ref_clk = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Record
  // ---------------------------------------------------------------------------
  always @(posedge fb)
    $fdisplay(out, "fb %.15e", $realtime * NS);

  always @(posedge ref_clk)
    $fdisplay(out, "ref %.15e", $realtime * NS);

  always @(posedge dut.ck)
    if (record_clock) $fdisplay(out, "ck %.15e", $realtime * NS);

  initial begin
    #(stop / NS);
    $fdisplay(out, "vc1 %.9f", dut.vc1);
    $fclose(out);
    $finish;
  end

endmodule
