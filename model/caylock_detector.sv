// -----------------------------------------------------------------------------
// caylock_detector.sv    tristate phase-frequency detector
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module caylock_detector (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);
  import caylock_params::*;

  real reset_delay;
  bit  clearing;

  initial begin
    reset_delay = value("pfd_reset_delay_s");
    if (!(reset_delay > 0.0))
      $fatal(1, "caylock_model: the detector's reset delay must be positive");
    up = 1'b0;
    dn = 1'b0;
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

endmodule
