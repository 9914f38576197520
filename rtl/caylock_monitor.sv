// ------------------------------------------------------------------------------
// caylock_monitor.sv    FB cycle counter and REF-timed count windows
// ------------------------------------------------------------------------------
module caylock_monitor (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       run,
    input  logic       long_window,
    output logic       done,
    output logic [9:0] count
);

    localparam logic [8:0] SHORT_LAST = 9'd63;
    localparam logic [8:0] LONG_LAST  = 9'd255;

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
    logic [9:0] base;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            remaining <= '0;
            base      <= '0;
            count     <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                active <= 1'b0;
            end else if (!active) begin
                active    <= 1'b1;
                base      <= reading;
                remaining <= long_window ? LONG_LAST : SHORT_LAST;
            end else if (remaining == '0) begin
                count     <= reading - base;
                done      <= 1'b1;
                base      <= reading;
                remaining <= long_window ? LONG_LAST : SHORT_LAST;
            end else begin
                remaining <= remaining - 9'd1;
            end
        end
    end

endmodule
