// ------------------------------------------------------------------------------
// caylock_regs.sv    host register block
// ------------------------------------------------------------------------------
module caylock_regs
    import caylock_addr::*;
(
    input  logic       clk,
    input  logic       rst_n,

    // host bus
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  logic       re,
    output logic [7:0] rdata,

    // controls to the sequencer
    output logic       start,
    output logic       n_written,
    output logic       auto_recal,
    input  logic       apply_n,
    input  logic       load_code,

    // sequencer and calibration status
    input  logic [3:0] state,
    input  logic [2:0] reason,
    input  logic       busy,
    input  logic       cal_fail,
    input  logic       locked,
    input  logic       loss,
    input  logic       overflow,
    input  logic       clamp,
    input  logic [2:0] band,
    input  logic [3:0] trim_code,
    input  logic [9:0] count_low,
    input  logic [9:0] count_high,
    input  logic [9:0] count,

    // loop controls
    output logic [3:0] icp,
    output logic [2:0] s
);

    localparam logic [4:0] N_RESET = 5'd20;

    logic [4:0] n_value;
    logic       icp_override;
    logic [3:0] icp_set;
    logic       loss_flag;
    logic       error_flag;
    logic [1:0] c07_held;
    logic [1:0] c11_held;
    logic [1:0] count_held;

    // bus decode
    logic write_ctrl;
    logic write_n;
    logic write_icp;
    logic n_in_range;
    logic icp_refused;
    logic override_refused;
    logic read_status;

    assign write_ctrl       = we && addr == ADDR_CTRL;
    assign write_n          = we && addr == ADDR_N;
    assign write_icp        = we && addr == ADDR_ICP;
    assign n_in_range       = wdata >= 8'd16 && wdata <= 8'd20;
    assign read_status      = re && addr == ADDR_STATUS;

    // Code 0 would leave the loop open, so it is never taken for the override.
    assign icp_refused      = write_icp && wdata[3:0] == 4'd0;
    assign override_refused = write_ctrl && wdata[2] && icp_set == 4'd0;

    // writes and flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            n_written    <= 1'b0;
            auto_recal   <= 1'b0;
            icp_override <= 1'b0;
            icp_set      <= '0;
            n_value      <= N_RESET;
            s            <= 3'(N_RESET - 5'd16);
            icp          <= '0;
            loss_flag    <= 1'b0;
            error_flag   <= 1'b0;
        end else begin
            start        <= write_ctrl && wdata[0];
            n_written    <= write_n && n_in_range;

            if (write_ctrl) begin
                auto_recal   <= wdata[1];
                icp_override <= wdata[2] && !override_refused;
            end
            if (write_n && n_in_range)
                n_value <= wdata[4:0];
            if (write_icp && !icp_refused)
                icp_set <= wdata[3:0];
            if (apply_n)
                s <= 3'(n_value - 5'd16);
            if (load_code)
                icp <= icp_override ? icp_set : trim_code;

            // A flag raised in the cycle of the STATUS read stays raised.
            if (loss)
                loss_flag <= 1'b1;
            else if (read_status)
                loss_flag <= 1'b0;
            if ((write_n && !n_in_range) || icp_refused || override_refused)
                error_flag <= 1'b1;
            else if (read_status)
                error_flag <= 1'b0;
        end
    end

    // reads, with the high bits of each pair held at the read of its low byte
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata      <= '0;
            c07_held   <= '0;
            c11_held   <= '0;
            count_held <= '0;
        end else if (re) begin
            case (addr)
                ADDR_CTRL:       rdata <= {5'b0, icp_override, auto_recal, 1'b0};
                ADDR_N:          rdata <= {3'b0, n_value};
                ADDR_STATUS:     rdata <= {1'b0, overflow, busy, error_flag, clamp, cal_fail, loss_flag, locked};
                ADDR_STATE:      rdata <= {1'b0, reason, state};
                ADDR_BAND:       rdata <= {5'b0, band};
                ADDR_ICP:        rdata <= {4'b0, icp};
                ADDR_N_APPLIED:  rdata <= 8'(5'd16 + {2'b0, s});
                ADDR_C07_LOW:    rdata <= count_low[7:0];
                ADDR_C07_HIGH:   rdata <= {6'b0, c07_held};
                ADDR_C11_LOW:    rdata <= count_high[7:0];
                ADDR_C11_HIGH:   rdata <= {6'b0, c11_held};
                ADDR_COUNT_LOW:  rdata <= count[7:0];
                ADDR_COUNT_HIGH: rdata <= {6'b0, count_held};
                default:         rdata <= '0;
            endcase
            if (addr == ADDR_C07_LOW)
                c07_held <= count_low[9:8];
            if (addr == ADDR_C11_LOW)
                c11_held <= count_high[9:8];
            if (addr == ADDR_COUNT_LOW)
                count_held <= count[9:8];
        end
    end

endmodule
