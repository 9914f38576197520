// -----------------------------------------------------------------------------
// caylock_divider.sv    feedback divider, N = 16 + S
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module caylock_divider (
  input  logic       ck,
  input  logic       rstb,
  input  logic [2:0] s,
  output logic       fb
);

  int ratio;
  int cycles;
  int swallowed;

  initial begin
    fb = 1'b0;
    cycles = 0;
    swallowed = 0;
    ratio = 16;
  end

  // FB rises on the clock edge that completes N cycles and falls halfway
  always @(posedge ck or negedge rstb)
    if (rstb !== 1'b1) begin
      fb = 1'b0;
      cycles = 0;
      ratio = 16 + s;
    end else begin
      cycles++;
      if (cycles == ratio / 2)
        fb = 1'b0;
      if (cycles == ratio) begin
        cycles = 0;
        ratio = 16 + s;
        if (swallowed > 0)
          swallowed--;
        else
          fb = 1'b1;
      end
    end

  // cycle slip: the next `count` FB edges are not given
  task automatic drop_feedback(input int count);
    swallowed += count;
  endtask

endmodule
