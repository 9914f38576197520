// ------------------------------------------------------------------------------
// caylock_ctrl.sv    caylock control logic, top level
// ------------------------------------------------------------------------------
module caylock_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       wide,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  logic       re,
    output logic [7:0] rdata,
    output logic       en,
    output logic       rstb,
    output logic       vco_en,
    output logic       cp_en,
    output logic       force_on,
    output logic [2:0] fsel,
    output logic [2:0] band,
    output logic [3:0] icp,
    output logic [2:0] s
);

    // reset release
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // WIDE into REF
    // Both stages reset to 1, so no window counts as phase-good before WIDE has read 0.
    logic wide_meta;
    logic wide_sync;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            wide_meta <= 1'b1;
            wide_sync <= 1'b1;
        end else begin
            wide_meta <= wide;
            wide_sync <= wide_meta;
        end
    end

    // internal nets
    logic       start;
    logic       n_written;
    logic       auto_recal;
    logic       apply_n;
    logic       load_code;
    logic [3:0] state;
    logic [2:0] reason;
    logic       busy;
    logic       cal_fail;

    logic       window_run;
    logic       window_long;
    logic       window_check;
    logic       window_done;
    logic [9:0] count;
    logic       overflow;

    logic       search_clear;
    logic       search_step;
    logic       search_found;

    logic       capture_low;
    logic       capture_high;
    logic       trim_done;
    logic [2:0] trim_reason;
    logic [3:0] trim_code;
    logic       clamp;
    logic [9:0] count_low;
    logic [9:0] count_high;

    logic       lock_clear;
    logic       lock_judge;
    logic       in_locked;
    logic       in_lost;
    logic       locked;
    logic       loss;

    // blocks
    caylock_seq sequencer (
        .clk          (ref_clk),
        .rst_n        (reset_n),
        .start        (start),
        .n_written    (n_written),
        .auto_recal   (auto_recal),
        .window_run   (window_run),
        .window_long  (window_long),
        .window_check (window_check),
        .window_done  (window_done),
        .count        (count),
        .search_clear (search_clear),
        .search_step  (search_step),
        .search_found (search_found),
        .capture_low  (capture_low),
        .capture_high (capture_high),
        .trim_done    (trim_done),
        .trim_reason  (trim_reason),
        .load_code    (load_code),
        .lock_clear   (lock_clear),
        .lock_judge   (lock_judge),
        .in_locked    (in_locked),
        .in_lost      (in_lost),
        .locked       (locked),
        .loss         (loss),
        .apply_n      (apply_n),
        .state        (state),
        .reason       (reason),
        .busy         (busy),
        .cal_fail     (cal_fail),
        .en           (en),
        .vco_en       (vco_en),
        .rstb         (rstb),
        .cp_en        (cp_en),
        .force_on     (force_on),
        .fsel         (fsel)
    );

    caylock_regs registers (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .addr       (addr),
        .wdata      (wdata),
        .we         (we),
        .re         (re),
        .rdata      (rdata),
        .start      (start),
        .n_written  (n_written),
        .auto_recal (auto_recal),
        .apply_n    (apply_n),
        .load_code  (load_code),
        .state      (state),
        .reason     (reason),
        .busy       (busy),
        .cal_fail   (cal_fail),
        .locked     (in_locked),
        .loss       (loss),
        .overflow   (overflow),
        .clamp      (clamp),
        .band       (band),
        .trim_code  (trim_code),
        .count_low  (count_low),
        .count_high (count_high),
        .count      (count),
        .icp        (icp),
        .s          (s)
    );

    caylock_monitor monitor (
        .ref_clk      (ref_clk),
        .rst_n        (reset_n),
        .fb           (fb),
        .run          (window_run),
        .long_window  (window_long),
        .check_window (window_check),
        .done         (window_done),
        .count        (count),
        .overflow     (overflow)
    );

    caylock_search search (
        .clk   (ref_clk),
        .rst_n (reset_n),
        .clear (search_clear),
        .step  (search_step),
        .count (count),
        .band  (band),
        .found (search_found)
    );

    caylock_trim trim (
        .clk          (ref_clk),
        .rst_n        (reset_n),
        .capture_low  (capture_low),
        .capture_high (capture_high),
        .count        (count),
        .count_low    (count_low),
        .count_high   (count_high),
        .done         (trim_done),
        .reason       (trim_reason),
        .code         (trim_code),
        .clamp        (clamp)
    );

    caylock_lockdet detector (
        .clk       (ref_clk),
        .rst_n     (reset_n),
        .clear     (lock_clear),
        .judge     (lock_judge),
        .in_locked (in_locked),
        .in_lost   (in_lost),
        .count     (count),
        .overflow  (overflow),
        .wide      (wide_sync),
        .locked    (locked),
        .loss      (loss)
    );

endmodule
