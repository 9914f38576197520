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
    input  logic       in_lost,
    input  logic [9:0] count,
    input  logic       overflow,
    input  logic       wide,
    output logic       locked,
    output logic       loss
);

    // The first lock takes three windows within +-1 whose detector pulses all stayed narrow, which
    // is evidence of phase lock. A return from LOST takes sixteen windows within +-1, a drift of
    // 0.2 % at most, of which the last three must be phase-good as well.
    localparam logic [4:0] FIRST_RUN  = 5'd3;
    localparam logic [4:0] RETURN_RUN = 5'd16;
    localparam logic [1:0] PHASE_RUN  = 2'd3;

    logic signed [2:0] slipped;
    logic [4:0]        good_run;
    logic [1:0]        phase_run;
    logic              wide_seen;
    logic              last_wide;

    // running sum after this window
    logic signed [11:0] sum_next;
    logic               inside_one;
    logic               outside_two;
    logic               needed_run;

    assign sum_next    = 12'(slipped) + $signed({2'b00, count}) - $signed({2'b00, WINDOW});
    assign inside_one  = sum_next >= -12'sd1 && sum_next <= 12'sd1;
    assign outside_two = sum_next < -12'sd2 || sum_next > 12'sd2 || overflow;
    assign needed_run  = good_run + 5'd1 >= (in_lost ? RETURN_RUN : FIRST_RUN);

    // phase of this window
    logic phase_good;
    logic needed_phase;
    logic wide_loss;
    logic loss_now;

    assign phase_good   = !wide_seen;
    assign needed_phase = phase_good && phase_run >= PHASE_RUN - 2'd1;
    assign wide_loss    = !phase_good && last_wide;
    assign loss_now     = judge && !clear && in_locked && (outside_two || wide_loss);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slipped   <= '0;
            good_run  <= '0;
            phase_run <= '0;
            wide_seen <= 1'b1;
            last_wide <= 1'b0;
            locked    <= 1'b0;
            loss      <= 1'b0;
        end else begin
            loss <= loss_now;
            if (clear) begin
                slipped   <= '0;
                good_run  <= '0;
                phase_run <= '0;
                wide_seen <= wide;
                last_wide <= 1'b0;
                locked    <= 1'b0;
            end else if (judge) begin
                // The sample of the judging cycle opens the next window.
                wide_seen <= wide;
                last_wide <= !phase_good;
                if (!phase_good)
                    phase_run <= '0;
                else if (phase_run != PHASE_RUN)
                    phase_run <= phase_run + 2'd1;

                if (outside_two || (in_locked && wide_loss)) begin
                    // The sum restarts at the next window, so one slip never blocks a later lock.
                    slipped  <= '0;
                    good_run <= '0;
                    locked   <= 1'b0;
                end else if (!inside_one) begin
                    // Before lock the sum also restarts at +-2. In lock the FB edges meet the REF
                    // samples, so a count can read one high or low, and a sum left at +-1 by a slip
                    // would then touch +-2 too often to hold a run of windows.
                    slipped  <= in_locked ? 3'(sum_next) : 3'sd0;
                    good_run <= '0;
                end else begin
                    slipped <= 3'(sum_next);
                    if (good_run != RETURN_RUN)
                        good_run <= good_run + 5'd1;
                    if (needed_run && needed_phase)
                        locked <= 1'b1;
                end
            end else begin
                wide_seen <= wide_seen || wide;
            end
        end
    end

endmodule
