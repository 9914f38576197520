// -----------------------------------------------------------------------------
// tb_cold_start.sv    control logic driving the loop model from START
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_cold_start;
  import caylock_params::NS;
  import caylock_addr::*;

  localparam real REF_PERIOD = 20.0e-9;
  localparam int  POLL = 4;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic       re = 1'b0;
  logic [7:0] rdata;
  logic       en, rstb, vco_en, cp_en, force_on, fb, wide;
  logic [2:0] fsel, band, s;
  logic [3:0] icp;

  always #(0.5 * REF_PERIOD / NS) ref_clk = ~ref_clk;

  caylock_ctrl ctrl (.*);

  caylock_model dut (.*);

  // ---------------------------------------------------------------------------
  // Host bus
  // ---------------------------------------------------------------------------
  task automatic write_register(input logic [3:0] where, input logic [7:0] data);
    @(negedge ref_clk);
    addr = where;
    wdata = data;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [7:0] data);
    @(negedge ref_clk);
    addr = where;
    re = 1'b1;
    @(negedge ref_clk);
    re = 1'b0;
    data = rdata;
  endtask

  function automatic int pair(input logic [7:0] low, input logic [7:0] high);
    return {high[1:0], low};
  endfunction

  // ---------------------------------------------------------------------------
  // Cold start
  // ---------------------------------------------------------------------------
  initial begin
    int ratio, limit, cycles, reason, c07, c11;
    logic [7:0] status, state, chosen_band, code, low, high;
    real started, locked_at, volts, icp_a, kvco, bw, pm, pm_continuous, f3db, peaking;
    string outcome;

    if (!$value$plusargs("n=%d", ratio)) $fatal(1, "tb_cold_start: give +n=N");
    if (!$value$plusargs("limit=%d", limit)) $fatal(1, "tb_cold_start: give +limit=REF_CYCLES");

    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);

    write_register(ADDR_N, 8'(ratio));
    write_register(ADDR_CTRL, 8'h01);
    started = $realtime * NS - 0.5 * REF_PERIOD;

    // poll STATUS until LOCK or CAL_FAIL
    outcome = "timeout";
    cycles = 0;
    while (cycles < limit) begin
      read_register(ADDR_STATUS, status);
      cycles += 2;
      if (status[0]) begin
        outcome = "lock";
        break;
      end
      if (status[2]) begin
        outcome = "cal_fail";
        break;
      end
      repeat (POLL - 2) @(negedge ref_clk);
      cycles += POLL - 2;
    end
    locked_at = $realtime * NS;

    read_register(ADDR_STATE, state);
    read_register(ADDR_BAND, chosen_band);
    read_register(ADDR_ICP, code);
    read_register(ADDR_C07_LOW, low);
    read_register(ADDR_C07_HIGH, high);
    c07 = pair(low, high);
    read_register(ADDR_C11_LOW, low);
    read_register(ADDR_C11_HIGH, high);
    c11 = pair(low, high);
    reason = state[6:4];

    $write("result n %0d outcome %s reason %0d state %0d cycles %0d band %0d icp %0d clamp %0d c07 %0d c11 %0d",
           ratio, outcome, reason, state[3:0], cycles, chosen_band, code, status[3], c07, c11);
    if (outcome == "lock") begin
      // lock voltage: VC1 after 64 more cycles, when it holds the mean of VCTRL
      repeat (64) @(negedge ref_clk);
      volts = dut.vc1;
      dut.loop_figures(chosen_band, code, volts, ratio, REF_PERIOD,
                       icp_a, kvco, bw, pm, pm_continuous, f3db, peaking);
      $write(" cold_start_s %.6e vlock_v %.6f icp_a %.6e kvco_hz_per_v %.6e", locked_at - started,
             volts, icp_a, kvco);
      $write(" bw_hz %.6e pm_deg %.4f pm_continuous_deg %.4f f3db_hz %.6e peaking_db %.4f",
             bw, pm, pm_continuous, f3db, peaking);
    end
    $write("\n");
    $finish;
  end

endmodule
