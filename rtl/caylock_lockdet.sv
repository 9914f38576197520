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
    output logic       locked,
    output logic       loss
);

    localparam logic [4:0] FIRST_RUN = 5'd3;
    localparam logic [4:0] AFTER_RUN = 5'd16;

    logic signed [2:0] slipped;
    logic              relock;
    logic [4:0]        good_run;

    // running sum after this window
    logic signed [11:0] sum_next;
    logic               inside_one;
    logic               outside_two;
    logic [4:0]         needed;

    assign sum_next    = 12'(slipped) + $signed({2'b00, count}) - $signed({2'b00, WINDOW});
    assign inside_one  = sum_next >= -12'sd1 && sum_next <= 12'sd1;
    assign outside_two = sum_next < -12'sd2 || sum_next > 12'sd2;
    assign needed      = relock ? AFTER_RUN : FIRST_RUN;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slipped  <= '0;
            good_run <= '0;
            locked   <= 1'b0;
            relock   <= 1'b0;
            loss     <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (clear) begin
                slipped  <= '0;
                good_run <= '0;
                locked   <= 1'b0;
                relock   <= 1'b0;
            end else if (judge) begin
                if (outside_two) begin
                    // The sum restarts at the next window, so one slip never blocks a later lock.
                    slipped  <= '0;
                    good_run <= '0;
                    locked   <= 1'b0;
                    if (in_locked) begin
                        loss   <= 1'b1;
                        relock <= 1'b1;
                    end
                end else begin
                    slipped <= 3'(sum_next);
                    if (!inside_one)
                        good_run <= '0;
                    else if (good_run + 5'd1 >= needed) begin
                        good_run <= needed;
                        locked   <= 1'b1;
                    end else begin
                        good_run <= good_run + 5'd1;
                    end
                end
            end
        end
    end

endmodule
