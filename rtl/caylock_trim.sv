// ------------------------------------------------------------------------------
// caylock_trim.sv    pump-current trim from the 0.7 V and 1.1 V counts
// ------------------------------------------------------------------------------
module caylock_trim
    import caylock_reasons::*;
#(
    // round(K0 * W * 0.4 V / (16 * fref)) with K0 = 1536 MHz/V, W = 256 and fref = 50 MHz
    parameter int unsigned GAIN_COUNTS = 197
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       capture_low,
    input  logic       capture_high,
    input  logic [9:0] count,
    output logic [9:0] count_low,
    output logic [9:0] count_high,
    output logic       done,
    output logic [2:0] reason,
    output logic [3:0] code,
    output logic       clamp
);

    // Target 256 with a margin of 3 counts, compared on doubled counts to keep the half of the difference.
    localparam logic signed [12:0] LOW_LIMIT2  = 13'sd506;
    localparam logic signed [12:0] HIGH_LIMIT2 = 13'sd518;
    localparam logic signed [12:0] GAIN_FLOOR  = 13'sd8;
    localparam logic [11:0]        NUMERATOR2  = 12'(2 * GAIN_COUNTS);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] CHECK  = 2'd1;
    localparam logic [1:0] DIVIDE = 2'd2;
    localparam logic [1:0] FINISH = 2'd3;

    logic [1:0]  stage;
    logic [3:0]  bits_left;
    logic [11:0] dividend;
    logic [11:0] divisor;
    logic [10:0] remainder;
    logic [11:0] quotient;

    // signed difference and extrapolated ends
    logic signed [12:0] difference;
    logic signed [12:0] low_end2;
    logic signed [12:0] high_end2;

    assign difference = $signed({3'b000, count_high}) - $signed({3'b000, count_low});
    assign low_end2   = $signed({2'b00, count_low, 1'b0}) - difference;
    assign high_end2  = $signed({2'b00, count_high, 1'b0}) + difference;

    // restoring division step
    logic [11:0] partial;

    assign partial = {remainder, dividend[11]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage      <= IDLE;
            bits_left  <= '0;
            dividend   <= '0;
            divisor    <= '0;
            remainder  <= '0;
            quotient   <= '0;
            count_low  <= '0;
            count_high <= '0;
            done       <= 1'b0;
            reason     <= REASON_NONE;
            code       <= '0;
            clamp      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (capture_low)
                count_low <= count;

            case (stage)
                IDLE: begin
                    if (capture_high) begin
                        count_high <= count;
                        stage      <= CHECK;
                    end
                end

                CHECK: begin
                    if (difference <= GAIN_FLOOR) begin
                        reason <= REASON_GAIN;
                        clamp  <= 1'b0;
                        done   <= 1'b1;
                        stage  <= IDLE;
                    end else if (low_end2 > LOW_LIMIT2 || high_end2 < HIGH_LIMIT2) begin
                        reason <= REASON_RANGE;
                        clamp  <= 1'b0;
                        done   <= 1'b1;
                        stage  <= IDLE;
                    end else begin
                        // round(GAIN_COUNTS / difference) = floor((2 GAIN_COUNTS + difference) / (2 difference))
                        dividend  <= NUMERATOR2 + 12'(difference);
                        divisor   <= {difference[10:0], 1'b0};
                        remainder <= '0;
                        quotient  <= '0;
                        bits_left <= 4'd11;
                        stage     <= DIVIDE;
                    end
                end

                DIVIDE: begin
                    dividend <= {dividend[10:0], 1'b0};
                    if (partial >= divisor) begin
                        remainder <= 11'(partial - divisor);
                        quotient  <= {quotient[10:0], 1'b1};
                    end else begin
                        remainder <= partial[10:0];
                        quotient  <= {quotient[10:0], 1'b0};
                    end
                    bits_left <= bits_left - 4'd1;
                    if (bits_left == 4'd0)
                        stage <= FINISH;
                end

                default: begin
                    reason <= REASON_NONE;
                    if (quotient == '0) begin
                        code  <= 4'd1;
                        clamp <= 1'b1;
                    end else if (quotient > 12'd15) begin
                        code  <= 4'd15;
                        clamp <= 1'b1;
                    end else begin
                        code  <= quotient[3:0];
                        clamp <= 1'b0;
                    end
                    done  <= 1'b1;
                    stage <= IDLE;
                end
            endcase
        end
    end

endmodule
