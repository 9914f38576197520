// ------------------------------------------------------------------------------
// caylock_seq.sv    start-up, calibration and lock sequencer
// ------------------------------------------------------------------------------
module caylock_seq
    import caylock_reasons::*;
(
    input  logic       clk,
    input  logic       rst_n,

    // host controls
    input  logic       start,
    input  logic       n_written,
    input  logic       auto_recal,

    // frequency monitor
    output logic       window_run,
    output logic       window_long,
    output logic       window_check,
    input  logic       window_done,
    input  logic [9:0] count,

    // band search
    output logic       search_clear,
    output logic       search_step,
    input  logic       search_found,

    // trim
    output logic       capture_low,
    output logic       capture_high,
    input  logic       trim_done,
    input  logic [2:0] trim_reason,
    output logic       load_code,

    // lock detector
    output logic       lock_clear,
    output logic       lock_judge,
    output logic       in_locked,
    output logic       in_lost,
    input  logic       locked,
    input  logic       loss,

    // status
    output logic       apply_n,
    output logic [3:0] state,
    output logic [2:0] reason,
    output logic       busy,
    output logic       cal_fail,

    // loop controls
    output logic       en,
    output logic       vco_en,
    output logic       rstb,
    output logic       cp_en,
    output logic       force_on,
    output logic [2:0] fsel
);

    // ------------------------------------------------------------------------------
    // States, steps and lengths
    // ------------------------------------------------------------------------------
    localparam logic [3:0] RESET    = 4'd0;
    localparam logic [3:0] BIAS     = 4'd1;
    localparam logic [3:0] VCO_ON   = 4'd2;
    localparam logic [3:0] SEARCH   = 4'd3;
    localparam logic [3:0] TRIM     = 4'd4;
    localparam logic [3:0] CLOSE    = 4'd5;
    localparam logic [3:0] ACQUIRE  = 4'd6;
    localparam logic [3:0] LOCKED   = 4'd7;
    localparam logic [3:0] CAL_FAIL = 4'd8;
    localparam logic [3:0] FB_WAIT  = 4'd9;
    localparam logic [3:0] LOST     = 4'd10;

    localparam logic [2:0] SETTLE       = 3'd0;
    localparam logic [2:0] MEASURE      = 3'd1;
    localparam logic [2:0] HIGH_SETTLE  = 3'd2;
    localparam logic [2:0] HIGH_MEASURE = 3'd3;
    localparam logic [2:0] DIVIDE       = 3'd4;

    // The bias settles within 1 % in 2.14 us at worst (ss), so 3 us leaves 0.86 us. A force step
    // settles within 1 mV in 43.1 cycles at ss and in 61.9 at ss, -40 C and 1.71 V, so the wait
    // stays at 64 cycles. The pump's slowest wake is 0.71 us (code 15), so a lead of 48 cycles
    // (0.96 us) leaves 0.25 us.
    localparam logic [7:0] BIAS_LAST   = 8'd149;
    localparam logic [7:0] SETTLE_LAST = 8'd63;
    localparam logic [7:0] PUMP_LEAD   = 8'd48;
    localparam logic [7:0] CLOSE_LAST  = SETTLE_LAST + PUMP_LEAD;

    localparam logic [6:0] ACQUIRE_WINDOWS = 7'd24;
    localparam logic [6:0] FB_WINDOWS      = 7'd64;
    localparam logic [9:0] FB_COUNTING     = 10'd4;
    localparam logic [1:0] RETRY_LAST      = 2'd3;
    localparam logic [6:0] GUARD_LAST      = 7'd63;

    localparam logic [2:0] TAP_0V5 = 3'd0;
    localparam logic [2:0] TAP_0V7 = 3'd1;
    localparam logic [2:0] TAP_0V9 = 3'd2;
    localparam logic [2:0] TAP_1V1 = 3'd3;

    // ------------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------------
    logic [2:0] step;
    logic [7:0] timer;
    logic [6:0] windows;
    logic       recal;
    logic [1:0] attempts;
    logic       guarding;
    logic [6:0] guard;

    logic [3:0] state_next;
    logic [2:0] step_next;
    logic [7:0] timer_next;
    logic [6:0] windows_next;
    logic [2:0] reason_next;
    logic       recal_next;
    logic [1:0] attempts_next;
    logic       guarding_next;
    logic [6:0] guard_next;

    logic       enter_check;
    logic       check_by_auto;
    logic       retry;
    logic       enter_fail;
    logic [2:0] fail_reason;
    logic       restartable;

    assign restartable = state == FB_WAIT || state == SEARCH || state == TRIM || state == CLOSE
                      || state == ACQUIRE || state == LOST;

    always_comb begin
        state_next    = state;
        step_next     = step;
        timer_next    = timer != '0 ? timer - 8'd1 : '0;
        windows_next  = windows;
        reason_next   = reason;
        recal_next    = recal;
        attempts_next = attempts;
        guarding_next = guarding;
        guard_next    = guard;

        search_clear   = 1'b0;
        search_step    = 1'b0;
        capture_low    = 1'b0;
        capture_high   = 1'b0;
        load_code      = 1'b0;
        lock_clear     = 1'b0;
        apply_n        = 1'b0;
        enter_check    = 1'b0;
        check_by_auto  = 1'b0;
        retry          = 1'b0;
        enter_fail     = 1'b0;
        fail_reason    = REASON_NONE;

        case (state)
            BIAS: begin
                if (timer == '0) begin
                    state_next = VCO_ON;
                    timer_next = SETTLE_LAST;
                end
            end

            VCO_ON: begin
                if (timer == '0)
                    enter_check = 1'b1;
            end

            // One cycle with the monitor stopped opens a fresh check window.
            FB_WAIT: begin
                if (step == SETTLE) begin
                    step_next = MEASURE;
                end else if (window_done) begin
                    windows_next = windows + 7'd1;
                    if (count >= FB_COUNTING) begin
                        state_next   = SEARCH;
                        step_next    = SETTLE;
                        timer_next   = SETTLE_LAST;
                        search_clear = 1'b1;
                    end else if (windows + 7'd1 == FB_WINDOWS) begin
                        enter_fail  = 1'b1;
                        fail_reason = REASON_NO_FB;
                    end
                end
            end

            SEARCH: begin
                if (step == SETTLE) begin
                    if (search_found) begin
                        state_next = TRIM;
                        step_next  = SETTLE;
                        timer_next = SETTLE_LAST;
                    end else if (timer == '0) begin
                        step_next = MEASURE;
                    end
                end else if (window_done) begin
                    search_step = 1'b1;
                    step_next   = SETTLE;
                    timer_next  = SETTLE_LAST;
                end
            end

            TRIM: begin
                case (step)
                    SETTLE: begin
                        if (timer == '0)
                            step_next = MEASURE;
                    end
                    MEASURE: begin
                        if (window_done) begin
                            capture_low = 1'b1;
                            step_next   = HIGH_SETTLE;
                            timer_next  = SETTLE_LAST;
                        end
                    end
                    HIGH_SETTLE: begin
                        if (timer == '0)
                            step_next = HIGH_MEASURE;
                    end
                    HIGH_MEASURE: begin
                        if (window_done) begin
                            capture_high = 1'b1;
                            step_next    = DIVIDE;
                        end
                    end
                    default: begin
                        if (trim_done) begin
                            if (trim_reason != REASON_NONE) begin
                                enter_fail  = 1'b1;
                                fail_reason = trim_reason;
                            end else begin
                                state_next = CLOSE;
                                step_next  = SETTLE;
                                timer_next = CLOSE_LAST;
                                load_code  = 1'b1;
                            end
                        end
                    end
                endcase
            end

            CLOSE: begin
                if (timer == '0) begin
                    state_next   = ACQUIRE;
                    lock_clear   = 1'b1;
                    windows_next = '0;
                end
            end

            ACQUIRE: begin
                if (window_done)
                    windows_next = windows + 7'd1;
                if (locked) begin
                    state_next    = LOCKED;
                    guarding_next = recal;
                    guard_next    = '0;
                    recal_next    = 1'b0;
                end else if (windows == ACQUIRE_WINDOWS) begin
                    enter_fail  = 1'b1;
                    fail_reason = REASON_TIMEOUT;
                end
            end

            LOCKED: begin
                if (window_done && guarding) begin
                    guard_next = guard + 7'd1;
                    if (guard == GUARD_LAST)
                        guarding_next = 1'b0;
                end
                // A second loss soon after an automatic recalibration stops the sequence, to avoid
                // cycling for ever on a band that just misses the target.
                if (loss && auto_recal) begin
                    if (guarding) begin
                        enter_fail  = 1'b1;
                        fail_reason = REASON_TIMEOUT;
                    end else begin
                        enter_check   = 1'b1;
                        check_by_auto = 1'b1;
                    end
                end else if (loss) begin
                    state_next = LOST;
                end
            end

            LOST: begin
                if (locked)
                    state_next = LOCKED;
            end

            CAL_FAIL: begin
                if (step == SETTLE && timer == '0)
                    step_next = MEASURE;
            end

            default: ;
        endcase

        // A failed automatic recalibration starts again from the FB wait, a bounded number of times.
        if (enter_fail && recal && attempts != RETRY_LAST) begin
            enter_fail    = 1'b0;
            enter_check   = 1'b1;
            check_by_auto = 1'b1;
            retry         = 1'b1;
        end

        // N written while calibrating or in LOST
        if (n_written && restartable) begin
            enter_fail    = 1'b0;
            enter_check   = 1'b1;
            check_by_auto = 1'b0;
            retry         = 1'b0;
        end

        if (enter_fail) begin
            state_next    = CAL_FAIL;
            step_next     = SETTLE;
            timer_next    = SETTLE_LAST;
            reason_next   = fail_reason;
            recal_next    = 1'b0;
            guarding_next = 1'b0;
        end

        // A window that ends as the sequence restarts is dropped, so no stale count reaches the trim.
        if (enter_check || start) begin
            search_step  = 1'b0;
            capture_low  = 1'b0;
            capture_high = 1'b0;
            load_code    = 1'b0;
            lock_clear   = 1'b1;
        end

        if (enter_check) begin
            state_next    = FB_WAIT;
            step_next     = SETTLE;
            timer_next    = '0;
            windows_next  = '0;
            search_clear  = 1'b0;
            apply_n       = !check_by_auto;
            recal_next    = check_by_auto;
            attempts_next = retry ? attempts + 2'd1 : '0;
            guarding_next = 1'b0;
        end

        if (start) begin
            state_next    = BIAS;
            step_next     = SETTLE;
            timer_next    = BIAS_LAST;
            reason_next   = REASON_NONE;
            recal_next    = 1'b0;
            attempts_next = '0;
            guarding_next = 1'b0;
            search_clear  = 1'b0;
            apply_n       = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= RESET;
            step     <= SETTLE;
            timer    <= '0;
            windows  <= '0;
            reason   <= REASON_NONE;
            recal    <= 1'b0;
            attempts <= '0;
            guarding <= 1'b0;
            guard    <= '0;
        end else begin
            state    <= state_next;
            step     <= step_next;
            timer    <= timer_next;
            windows  <= windows_next;
            reason   <= reason_next;
            recal    <= recal_next;
            attempts <= attempts_next;
            guarding <= guarding_next;
            guard    <= guard_next;
        end
    end

    // ------------------------------------------------------------------------------
    // Monitor, detector and status
    // ------------------------------------------------------------------------------
    always_comb begin
        case (state)
            FB_WAIT:                window_run = step == MEASURE;
            SEARCH:                 window_run = step == MEASURE;
            TRIM:                   window_run = step == MEASURE || step == HIGH_MEASURE;
            ACQUIRE, LOCKED, LOST:  window_run = 1'b1;
            CAL_FAIL:               window_run = step == MEASURE;
            default:                window_run = 1'b0;
        endcase
    end

    assign window_long  = state == TRIM;
    assign window_check = state == FB_WAIT;
    assign in_locked    = state == LOCKED;
    assign in_lost      = state == LOST;
    assign lock_judge   = window_done && (state == ACQUIRE || state == LOCKED || state == LOST);
    assign busy         = (state >= BIAS && state <= ACQUIRE) || state == FB_WAIT;
    assign cal_fail     = state == CAL_FAIL;

    // ------------------------------------------------------------------------------
    // Loop controls, registered from the next state so that they never glitch
    // ------------------------------------------------------------------------------
    logic       en_next;
    logic       vco_en_next;
    logic       rstb_next;
    logic       cp_en_next;
    logic       force_next;
    logic [2:0] fsel_next;

    always_comb begin
        en_next     = state_next != RESET;
        vco_en_next = state_next != RESET && state_next != BIAS;
        rstb_next   = vco_en_next;
        force_next  = state_next != RESET && state_next != ACQUIRE && state_next != LOCKED
                   && state_next != LOST;
        cp_en_next  = state_next == ACQUIRE || state_next == LOCKED || state_next == LOST
                   || (state_next == CLOSE && timer_next < PUMP_LEAD);

        case (state_next)
            RESET:   fsel_next = TAP_0V5;
            TRIM:    fsel_next = step_next == SETTLE || step_next == MEASURE ? TAP_0V7 : TAP_1V1;
            default: fsel_next = TAP_0V9;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en       <= 1'b0;
            vco_en   <= 1'b0;
            rstb     <= 1'b0;
            cp_en    <= 1'b0;
            force_on <= 1'b0;
            fsel     <= TAP_0V5;
        end else begin
            en       <= en_next;
            vco_en   <= vco_en_next;
            rstb     <= rstb_next;
            cp_en    <= cp_en_next;
            force_on <= force_next;
            fsel     <= fsel_next;
        end
    end

endmodule
