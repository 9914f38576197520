// ------------------------------------------------------------------------------
// caylock_search.sv    successive-approximation band search at 0.9 V
// ------------------------------------------------------------------------------
module caylock_search #(
    parameter logic [9:0] WINDOW = 10'd64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       step,
    input  logic [9:0] count,
    output logic [2:0] band,
    output logic       found
);

    localparam logic [2:0] PHASE_BIT2  = 3'd0;
    localparam logic [2:0] PHASE_BIT1  = 3'd1;
    localparam logic [2:0] PHASE_BIT0  = 3'd2;
    localparam logic [2:0] PHASE_BAND0 = 3'd3;
    localparam logic [2:0] PHASE_PICK  = 3'd4;
    localparam logic [2:0] PHASE_DONE  = 3'd5;

    logic [2:0] phase;
    logic [2:0] kept;
    logic [9:0] counts [8];

    // trial outcome
    logic       too_fast;
    logic [2:0] kept_next;

    assign too_fast  = count >= WINDOW;
    assign kept_next = too_fast ? band : kept;

    // distance of r and r + 1 from the window
    logic [2:0] slower;
    logic [9:0] error_fast;
    logic [9:0] error_slow;

    assign slower     = kept + 3'd1;
    assign error_fast = counts[kept] >= WINDOW ? counts[kept] - WINDOW : WINDOW - counts[kept];
    assign error_slow = counts[slower] >= WINDOW ? counts[slower] - WINDOW : WINDOW - counts[slower];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= PHASE_DONE;
            kept  <= '0;
            band  <= '0;
            found <= 1'b0;
            for (int index = 0; index < 8; index++)
                counts[index] <= '0;
        end else if (clear) begin
            phase <= PHASE_BIT2;
            kept  <= '0;
            band  <= 3'b100;
            found <= 1'b0;
        end else if (phase == PHASE_PICK) begin
            // Band 7 has no slower neighbour; on a tie the faster band stays.
            if (kept != 3'd7 && error_slow < error_fast)
                band <= slower;
            else
                band <= kept;
            found <= 1'b1;
            phase <= PHASE_DONE;
        end else if (step && phase != PHASE_DONE) begin
            counts[band] <= count;
            case (phase)
                PHASE_BIT2: begin
                    kept  <= kept_next;
                    band  <= kept_next | 3'b010;
                    phase <= PHASE_BIT1;
                end
                PHASE_BIT1: begin
                    kept  <= kept_next;
                    band  <= kept_next | 3'b001;
                    phase <= PHASE_BIT0;
                end
                PHASE_BIT0: begin
                    kept <= kept_next;
                    if (kept_next == 3'd0) begin
                        band  <= 3'd0;
                        phase <= PHASE_BAND0;
                    end else begin
                        phase <= PHASE_PICK;
                    end
                end
                default: phase <= PHASE_PICK;
            endcase
        end
    end

endmodule
