// ------------------------------------------------------------------------------
// caylock_monitor.sv    FB cycle counter and REF-timed count windows
// ------------------------------------------------------------------------------
module caylock_monitor (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       run,
    input  logic       long_window,
    input  logic       check_window,
    output logic       done,
    output logic [9:0] count,
    output logic       overflow
);

    localparam logic [8:0] CHECK_LAST = 9'd15;
    localparam logic [8:0] SHORT_LAST = 9'd63;
    localparam logic [8:0] LONG_LAST  = 9'd255;
    localparam logic [9:0] COUNT_TOP  = 10'd1023;

    // FB domain
    logic [9:0] fb_binary;
    logic [9:0] fb_gray;
    logic [9:0] fb_binary_next;

    assign fb_binary_next = fb_binary + 10'd1;

    // The Gray copy is a register of its own, so it changes one bit at a time with no decode glitch.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // synchroniser into REF
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary
    logic [9:0] reading;

    always_comb begin
        for (int bit_index = 0; bit_index < 10; bit_index++)
            reading[bit_index] = ^(gray_sync >> bit_index);
    end

    // windows
    logic       active;
    logic [8:0] remaining;
    logic [8:0] window_last;
    logic [9:0] base;
    logic [9:0] progress;
    logic [9:0] progress_last;
    logic       wrapped;
    logic       wraps_now;

    assign window_last = check_window ? CHECK_LAST : long_window ? LONG_LAST : SHORT_LAST;
    assign progress    = reading - base;

    // The count is modular, so a window that passes 1023 is caught as a fall of its progress. FB
    // gains far less than 1024 cycles in one REF cycle, so no wrap is missed.
    assign wraps_now = progress < progress_last;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            active        <= 1'b0;
            remaining     <= '0;
            base          <= '0;
            progress_last <= '0;
            wrapped       <= 1'b0;
            count         <= '0;
            overflow      <= 1'b0;
            done          <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                active <= 1'b0;
            end else if (!active) begin
                active        <= 1'b1;
                base          <= reading;
                progress_last <= '0;
                wrapped       <= 1'b0;
                remaining     <= window_last;
            end else if (remaining == '0) begin
                count         <= wrapped || wraps_now ? COUNT_TOP : progress;
                overflow      <= wrapped || wraps_now;
                done          <= 1'b1;
                base          <= reading;
                progress_last <= '0;
                wrapped       <= 1'b0;
                remaining     <= window_last;
            end else begin
                progress_last <= progress;
                wrapped       <= wrapped || wraps_now;
                remaining     <= remaining - 9'd1;
            end
        end
    end

endmodule
