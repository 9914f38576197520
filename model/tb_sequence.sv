// -----------------------------------------------------------------------------
// tb_sequence.sv    control logic alone, times of EN and VCO_EN
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_sequence;
  import caylock_params::NS;

  localparam real REF_PERIOD = 20.0e-9;
  localparam int  LIMIT = 2000;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic       re = 1'b0;
  logic [7:0] rdata;
  logic       en, rstb, vco_en, cp_en, force_on;
  logic       fb = 1'b0;
  logic       wide = 1'b1;
  logic [2:0] fsel, band, s;
  logic [3:0] icp;

  always #(0.5 * REF_PERIOD / NS) ref_clk = ~ref_clk;

  caylock_ctrl ctrl (.*);

  real en_at = -1.0, vco_en_at = -1.0;

  always @(posedge en) if (en_at < 0.0) en_at = $realtime * NS;
  always @(posedge vco_en) if (vco_en_at < 0.0) vco_en_at = $realtime * NS;

  initial begin
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    addr = 4'h0;
    wdata = 8'h01;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
    for (int cycle = 0; cycle < LIMIT && vco_en_at < 0.0; cycle++)
      @(negedge ref_clk);
    if (en_at < 0.0 || vco_en_at < 0.0)
      $display("sequence none");
    else
      $display("sequence en_s %.6e vco_en_s %.6e", en_at, vco_en_at);
    $finish;
  end

endmodule
