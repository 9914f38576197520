// -----------------------------------------------------------------------------
// caylock_detector.sv    tristate phase-frequency detector and width check
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module caylock_detector (
  input  logic ref_clk,
  input  logic fb,
  input  logic en,
  output logic up,
  output logic dn,
  output logic wide
);
  import caylock_params::*;

  real reset_delay;
  real width_threshold;
  bit  clearing;
  wire act = up | dn;

  initial begin
    reset_delay = value("pfd_reset_delay_s");
    if (!(reset_delay > 0.0))
      $fatal(1, "caylock_model: the detector's reset delay must be positive");
    width_threshold = value("pfd_width_threshold_s");
    if (!(width_threshold > 0.0))
      $fatal(1, "caylock_model: the width check's threshold must be positive");
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b1;
    clearing = 1'b0;
  end

  // Edges that arrive while the reset is asserted are lost, as in the circuit
  always @(posedge ref_clk)
    if (!clearing) up = 1'b1;

  always @(posedge fb)
    if (!clearing) dn = 1'b1;

  // reset
  always @(posedge up or posedge dn)
    if (up && dn && !clearing) begin
      clearing = 1'b1;
      #(reset_delay / NS);
      up = 1'b0;
      dn = 1'b0;
      clearing = 1'b0;
    end

  // width check
  // The block waits out its delay, so a rising edge of ACT within it is ignored, as the
  // circuit's latch ignores it until the delayed edge clears it.
  always @(posedge act) begin
    #(width_threshold / NS);
    if (en === 1'b1)
      wide = act;
  end

  always @(en)
    if (en !== 1'b1)
      wide = 1'b1;

endmodule
