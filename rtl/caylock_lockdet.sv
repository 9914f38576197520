// ------------------------------------------------------------------------------
// caylock_lockdet.sv    lock and loss of lock on the slipped-cycle sum
// ------------------------------------------------------------------------------
module caylock_lockdet #(
    parameter logic [9:0] WINDOW = 10'd64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       judge,
    input  logic       in_locked,
    input  logic [9:0] count,
    input  logic       overflow,
    output logic       locked,
    output logic       loss
);

    // Sixteen windows within +-1 bound the drift to 0.2 %, which a frequency count needs as
    // evidence of phase lock, both for the first lock and after a loss.
    localparam logic [4:0] RUN = 5'd16;

    logic signed [2:0] slipped;
    logic [4:0]        good_run;

    // running sum after this window
    logic signed [11:0] sum_next;
    logic               inside_one;
    logic               outside_two;
    logic               needed_run;

    assign sum_next    = 12'(slipped) + $signed({2'b00, count}) - $signed({2'b00, WINDOW});
    assign inside_one  = sum_next >= -12'sd1 && sum_next <= 12'sd1;
    assign outside_two = sum_next < -12'sd2 || sum_next > 12'sd2 || overflow;
    assign needed_run  = good_run + 5'd1 >= RUN;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slipped  <= '0;
            good_run <= '0;
            locked   <= 1'b0;
            loss     <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (clear) begin
                slipped  <= '0;
                good_run <= '0;
                locked   <= 1'b0;
            end else if (judge) begin
                if (outside_two) begin
                    // The sum restarts at the next window, so one slip never blocks a later lock.
                    slipped  <= '0;
                    good_run <= '0;
                    locked   <= 1'b0;
                    if (in_locked)
                        loss <= 1'b1;
                end else if (!inside_one) begin
                    // Before lock the sum also restarts at +-2. In lock the FB edges meet the REF
                    // samples, so a count can read one high or low, and a sum left at +-1 by a slip
                    // would then touch +-2 too often to hold a run of 16 windows.
                    slipped  <= in_locked ? 3'(sum_next) : 3'sd0;
                    good_run <= '0;
                end else begin
                    slipped <= 3'(sum_next);
                    if (needed_run) begin
                        good_run <= RUN;
                        locked   <= 1'b1;
                    end else begin
                        good_run <= good_run + 5'd1;
                    end
                end
            end
        end
    end

endmodule
