// ------------------------------------------------------------------------------
// tb_logic.sv    caylock_ctrl closed around the loop model
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_logic;
    import caylock_addr::*;

    // ------------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------------
    localparam real REF_HZ      = 50.0e6;
    localparam real REF_HALF_NS = 10.0;
    localparam int  TRIM_GAIN   = 197;

    // sequencer timing: the force settle, the pump's slowest wake (code 15, ss) and the lock runs
    localparam int  SETTLE_CYCLES  = 64;
    localparam real PUMP_WAKE_NS   = 710.0;
    localparam int  FIRST_RUN      = 3;
    localparam int  RETURN_RUN     = 16;
    localparam int  FB_WAIT_CYCLES = 64 * 16;

    localparam int RESET_STATE = 0;
    localparam int BIAS        = 1;
    localparam int VCO_ON      = 2;
    localparam int SEARCH      = 3;
    localparam int TRIM        = 4;
    localparam int CLOSE       = 5;
    localparam int ACQUIRE     = 6;
    localparam int LOCKED      = 7;
    localparam int CAL_FAIL    = 8;
    localparam int FB_WAIT     = 9;
    localparam int LOST        = 10;

    localparam int STATUS_LOCK     = 0;
    localparam int STATUS_LOSS     = 1;
    localparam int STATUS_CAL_FAIL = 2;
    localparam int STATUS_CLAMP    = 3;
    localparam int STATUS_ERR      = 4;
    localparam int STATUS_BUSY     = 5;
    localparam int STATUS_OVERFLOW = 6;

    // ------------------------------------------------------------------------------
    // Clock, host bus and the loop
    // ------------------------------------------------------------------------------
    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic [3:0] addr    = '0;
    logic [7:0] wdata   = '0;
    logic       we      = 1'b0;
    logic       re      = 1'b0;
    logic       fb_idle = 1'b0;
    logic       fb_fast = 1'b0;
    logic       fb_pulses = 1'b0;
    logic       wide_held = 1'b0;
    logic       wide_level = 1'b0;

    logic [7:0] rdata;
    logic       en, rstb, vco_en, cp_en, force_on;
    logic [2:0] fsel, band, s;
    logic [3:0] icp;
    logic       fb_model;
    logic       fb;
    logic       wide_model;
    logic       wide;

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    assign fb   = fb_idle ? 1'b0 : fb_fast ? fb_pulses : fb_model;
    assign wide = wide_held ? wide_level : wide_model;

    // 17 FB pulses in each REF cycle, for a count far beyond the 10-bit range
    always @(posedge ref_clk)
        if (fb_fast)
            for (int pulse = 0; pulse < 17; pulse++) begin
                fb_pulses = 1'b1;
                #(0.5);
                fb_pulses = 1'b0;
                #(20.0 / 17.0 - 0.5);
            end

    // Icarus misreads $isunknown of a concatenation, so the outputs are gathered on a net first.
    logic [25:0] outputs_now;

    assign outputs_now = {rdata, en, rstb, vco_en, cp_en, force_on, fsel, band, icp, s};

    caylock_ctrl dut (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .fb       (fb),
        .wide     (wide),
        .addr     (addr),
        .wdata    (wdata),
        .we       (we),
        .re       (re),
        .rdata    (rdata),
        .en       (en),
        .rstb     (rstb),
        .vco_en   (vco_en),
        .cp_en    (cp_en),
        .force_on (force_on),
        .fsel     (fsel),
        .band     (band),
        .icp      (icp),
        .s        (s)
    );

    caylock_model plant (
        .ref_clk  (ref_clk),
        .en       (en),
        .rstb     (rstb),
        .vco_en   (vco_en),
        .cp_en    (cp_en),
        .force_on (force_on),
        .fsel     (fsel),
        .band     (band),
        .icp      (icp),
        .s        (s),
        .fb       (fb_model),
        .wide     (wide_model)
    );

    // ------------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------------
    string case_name = "none";
    int    cycle     = 0;
    int    limit     = 0;

    always @(posedge ref_clk) begin
        cycle <= cycle + 1;
        if (limit > 0 && cycle >= limit) begin
            $display("timeout %s cycles %0d", case_name, cycle);
            $finish(0);
        end
    end

    task automatic check(input bit ok, input string what);
        $display("check %s %s %s", case_name, ok ? "pass" : "fail", what);
    endtask

    task automatic note(input string what);
        $display("note %s %s", case_name, what);
    endtask

    task automatic finish_case;
        protocol_checks();
        $display("end %s cycles %0d", case_name, cycle);
        $finish(0);
    endtask

    // ------------------------------------------------------------------------------
    // Host bus
    // ------------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic write_reg(input logic [3:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        addr  = where;
        wdata = value;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] where, output logic [7:0] value);
        @(negedge ref_clk);
        addr = where;
        re   = 1'b1;
        @(negedge ref_clk);
        re    = 1'b0;
        value = rdata;
    endtask

    task automatic read_pair(input logic [3:0] low_addr, output int value);
        logic [7:0] low_byte, high_byte;
        read_reg(low_addr, low_byte);
        read_reg(low_addr + 4'd1, high_byte);
        value = {high_byte, low_byte};
    endtask

    function automatic int state_now();
        return int'(dut.sequencer.state);
    endfunction

    task automatic read_state(output int state, output int reason);
        logic [7:0] value;
        read_reg(ADDR_STATE, value);
        state  = value[3:0];
        reason = value[6:4];
    endtask

    task automatic start_sequence(input bit auto_recal);
        write_reg(ADDR_CTRL, {5'b0, 1'b0, auto_recal, 1'b1});
    endtask

    // Wait for the sequencer to reach one of two states, at most `budget` cycles.
    task automatic wait_state(input int first, input int second, input int budget, output bit reached);
        int spent;
        spent   = 0;
        reached = 1'b0;
        while (spent < budget && !reached) begin
            @(posedge ref_clk);
            spent++;
            reached = state_now() == first || state_now() == second;
        end
    endtask

    // Cycles in which any lock flag or the LOCKED state is seen, up to CAL_FAIL or `budget` cycles.
    task automatic watch_locked(input int budget, output int locked_cycles);
        int spent;
        locked_cycles = 0;
        spent         = 0;
        while (state_now() != CAL_FAIL && spent < budget) begin
            @(posedge ref_clk);
            #1;
            spent++;
            if (dut.registers.locked || dut.detector.locked || state_now() == LOCKED)
                locked_cycles++;
        end
    endtask

    task automatic wait_windows(input int count);
        repeat (count) @(posedge dut.monitor.done);
        @(posedge ref_clk);
    endtask

    task automatic power_up;
        rst_n = 1'b0;
        cycles(4);
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(4);
    endtask

    // ------------------------------------------------------------------------------
    // What the model's tuning says
    // ------------------------------------------------------------------------------
    // tuning table from the model's parameter file, written by the bench script as "band vctrl hz" lines
    localparam int TABLE_POINTS = 64;

    real tuning_volts [8][TABLE_POINTS];
    real tuning_hz    [8][TABLE_POINTS];
    int  tuning_count [8];

    initial begin : tuning_table
        string path;
        int    file, fields, band_index;
        real   volts, hz;
        if (!$value$plusargs("tuning=%s", path)) begin
            $display("error no +tuning=PATH");
            $finish(0);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error cannot read %s", path);
            $finish(0);
        end
        for (int index = 0; index < 8; index++)
            tuning_count[index] = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %f %f\n", band_index, volts, hz);
            if (fields == 3 && band_index >= 0 && band_index < 8 && tuning_count[band_index] < TABLE_POINTS) begin
                tuning_volts[band_index][tuning_count[band_index]] = volts;
                tuning_hz[band_index][tuning_count[band_index]]    = hz;
                tuning_count[band_index]++;
            end else if (fields != -1) begin
                $display("error unreadable tuning table %s", path);
                $finish(0);
            end
        end
        $fclose(file);
        for (int index = 0; index < 8; index++)
            if (tuning_count[index] < 2) begin
                $display("error band %0d has %0d tuning points", index, tuning_count[index]);
                $finish(0);
            end
    end

    // linear between the points, straight on beyond the ends
    function automatic real table_hz(input int band_index, input real volts);
        int segment;
        segment = 0;
        while (segment < tuning_count[band_index] - 2 && volts > tuning_volts[band_index][segment + 1])
            segment++;
        return tuning_hz[band_index][segment]
             + (volts - tuning_volts[band_index][segment])
             * (tuning_hz[band_index][segment + 1] - tuning_hz[band_index][segment])
             / (tuning_volts[band_index][segment + 1] - tuning_volts[band_index][segment]);
    endfunction

    function automatic real top_volts(input int band_index);
        return tuning_volts[band_index][tuning_count[band_index] - 1];
    endfunction

    // the model's hooks on the table
    function automatic real model_hz(input int band_index, input real volts);
        real pivot;
        pivot = table_hz(band_index, 0.9);
        return plant.freq_scale * (pivot + plant.gain_scale * (table_hz(band_index, volts) - pivot));
    endfunction

    function automatic real expected_count(input int band_index, input real volts, input int ratio,
                                           input int window);
        return model_hz(band_index, volts) / ratio / REF_HZ * window;
    endfunction

    function automatic real distance(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Band search on real counts; `other` is the neighbour that quantisation could give instead.
    task automatic expected_band(input int ratio, output int picked, output int other);
        real counts [8];
        int  kept, trial;
        for (int index = 0; index < 8; index++)
            counts[index] = expected_count(index, 0.9, ratio, 64);
        kept = 0;
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            trial = kept | (1 << bit_index);
            if (counts[trial] >= 64.0)
                kept = trial;
        end
        other = -1;
        if (kept == 7) begin
            picked = 7;
        end else begin
            picked = distance(counts[kept + 1] - 64.0) < distance(counts[kept] - 64.0) ? kept + 1 : kept;
            if (distance(distance(counts[kept + 1] - 64.0) - distance(counts[kept] - 64.0)) < 2.0)
                other = picked == kept ? kept + 1 : kept;
        end
    endtask

    function automatic int trim_rule(input int difference);
        int code;
        code = (2 * TRIM_GAIN + difference) / (2 * difference);
        return code < 1 ? 1 : code > 15 ? 15 : code;
    endfunction

    // smallest difference whose code is not clamped
    function automatic int clamp_edge();
        int difference;
        difference = 1;
        while ((2 * TRIM_GAIN + difference) / (2 * difference) > 15)
            difference++;
        return difference;
    endfunction

    function automatic real expected_difference(input int band_index, input int ratio);
        return expected_count(band_index, 1.1, ratio, 256) - expected_count(band_index, 0.7, ratio, 256);
    endfunction

    // ------------------------------------------------------------------------------
    // Protocol monitors, judged at the end of every case
    // ------------------------------------------------------------------------------
    int   calibrating_cycles = 0;
    int   pump_while_forced  = 0;
    int   windows_opened     = 0;
    int   early_windows      = 0;
    int   force_releases     = 0;
    int   short_pump_leads   = 0;
    int   unknown_cycles     = 0;
    int   stale_locked       = 0;
    int   locked_state_clear = 0;
    int   search_entries     = 0;
    int   since_change       = 0;
    int   pump_lead          = 0;
    logic [2:0] last_band    = '0;
    logic [2:0] last_fsel    = '0;
    logic       last_force   = 1'b0;
    logic       last_active  = 1'b0;
    int         last_state   = 0;

    always @(posedge ref_clk) begin
        #1;
        if (rst_n && case_name != "reset") begin
            if ($isunknown(outputs_now))
                unknown_cycles++;

            // pump off and force on through every search and trim cycle
            if (state_now() == SEARCH || state_now() == TRIM) begin
                calibrating_cycles++;
                if (cp_en !== 1'b0 || force_on !== 1'b1)
                    pump_while_forced++;
            end
            if (state_now() == SEARCH && last_state != SEARCH)
                search_entries++;

            // settle time from a band or tap change to the next window
            if (band !== last_band || fsel !== last_fsel || force_on !== last_force)
                since_change = 0;
            else
                since_change++;
            if (dut.monitor.active && !last_active && (state_now() == SEARCH || state_now() == TRIM)) begin
                windows_opened++;
                if (since_change < SETTLE_CYCLES)
                    early_windows++;
            end

            // pump enabled for longer than its slowest wake before the force is released
            if (last_force && !force_on) begin
                force_releases++;
                if (pump_lead * 2.0 * REF_HALF_NS <= PUMP_WAKE_NS)
                    short_pump_leads++;
            end

            // STATUS.LOCKED only in ACQUIRE and LOCKED, never beside CAL_FAIL, and set in LOCKED
            if (dut.registers.locked && !(state_now() == ACQUIRE || state_now() == LOCKED))
                stale_locked++;
            if (state_now() == LOCKED && !dut.registers.locked)
                locked_state_clear++;
            pump_lead = cp_en ? pump_lead + 1 : 0;

            last_band   = band;
            last_fsel   = fsel;
            last_force  = force_on;
            last_active = dut.monitor.active;
            last_state  = state_now();
        end
    end

    task automatic protocol_checks;
        check(unknown_cycles == 0, $sformatf("outputs known in every cycle after reset (%0d cycles with X)",
                                             unknown_cycles));
        check(pump_while_forced == 0,
              $sformatf("cp_en low and force_on high in every SEARCH and TRIM cycle (%0d of %0d cycles wrong)",
                        pump_while_forced, calibrating_cycles));
        check(early_windows == 0,
              $sformatf("%0d cycles from each band or tap change to the next window (%0d of %0d windows early)",
                        SETTLE_CYCLES, early_windows, windows_opened));
        check(short_pump_leads == 0,
              $sformatf("cp_en high over %.0f ns before each force release (%0d of %0d releases short)",
                        PUMP_WAKE_NS, short_pump_leads, force_releases));
        check(stale_locked == 0,
              $sformatf("STATUS.LOCKED clear outside ACQUIRE and LOCKED (%0d cycles set)", stale_locked));
        check(locked_state_clear == 0,
              $sformatf("STATUS.LOCKED set in every LOCKED cycle (%0d cycles clear)", locked_state_clear));
    endtask

    // ------------------------------------------------------------------------------
    // Shared steps
    // ------------------------------------------------------------------------------
    task automatic expect_state(input int state, input int reason, input string what);
        int seen_state, seen_reason;
        read_state(seen_state, seen_reason);
        check(seen_state == state && seen_reason == reason,
              $sformatf("%s: state %0d reason %0d (expected %0d, %0d)", what, seen_state, seen_reason, state, reason));
    endtask

    // START from any state, seen as the move to BIAS.
    task automatic restart(input bit auto_recal, output bit reached);
        start_sequence(auto_recal);
        wait_state(BIAS, BIAS, 4, reached);
    endtask

    // A loss in LOCKED from a 3 % offset with the pump off; the loop is given back at the next SEARCH.
    task automatic force_loss(output bit searched);
        real scale;
        scale            = plant.freq_scale;
        plant.pump_off   = 1'b1;
        plant.freq_scale = scale * 1.03;
        wait_state(SEARCH, CAL_FAIL, 1000, searched);
        searched         = searched && state_now() == SEARCH;
        plant.pump_off   = 1'b0;
        plant.freq_scale = scale;
    endtask

    // Cold start at `ratio`, to LOCKED within the sequence's length.
    task automatic lock_at(input int ratio, input bit auto_recal, output bit locked);
        write_reg(ADDR_N, 8'(ratio));
        start_sequence(auto_recal);
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        locked = locked && state_now() == LOCKED;
    endtask

    // Band, code, counts and status of a locked loop against the model's tuning.
    task automatic check_calibration(input int ratio);
        logic [7:0] value;
        int picked, other, low, high, code, want_code;
        logic [7:0] status;
        real want_difference;

        expected_band(ratio, picked, other);
        read_reg(ADDR_BAND, value);
        check(value == picked || value == other,
              $sformatf("band %0d, the model's tuning gives %0d%s", value, picked,
                        other >= 0 ? $sformatf(" or %0d", other) : ""));

        read_pair(ADDR_C07_LOW, low);
        read_pair(ADDR_C11_LOW, high);
        check(distance(low - expected_count(value, 0.7, ratio, 256)) <= 2.0,
              $sformatf("C07 %0d, model %.1f", low, expected_count(value, 0.7, ratio, 256)));
        check(distance(high - expected_count(value, 1.1, ratio, 256)) <= 2.0,
              $sformatf("C11 %0d, model %.1f", high, expected_count(value, 1.1, ratio, 256)));

        read_reg(ADDR_ICP, value);
        code            = value[3:0];
        want_difference = expected_difference(band, ratio);
        want_code       = trim_rule(int'(want_difference));
        check(code == trim_rule(high - low), $sformatf("code %0d from counts %0d and %0d", code, low, high));
        check(code >= want_code - 1 && code <= want_code + 1,
              $sformatf("code %0d, the model's gain gives %0d (difference %.1f)", code, want_code, want_difference));
        check(icp == code, $sformatf("icp output %0d equals ICP", icp));

        read_reg(ADDR_N_APPLIED, value);
        check(value == ratio && s == ratio - 16, $sformatf("N_APPLIED %0d, s %0d", value, s));
        read_reg(ADDR_STATUS, status);
        check(status[STATUS_LOCK] && !status[STATUS_CAL_FAIL] && !status[STATUS_BUSY],
              $sformatf("STATUS 0x%02h: LOCK set, CAL_FAIL and BUSY clear", status));
        check(status[STATUS_CLAMP] == (trim_rule(high - low) != (2 * TRIM_GAIN + high - low) / (2 * (high - low))),
              $sformatf("CLAMP %0d as the rule gives", status[STATUS_CLAMP]));
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------
    task automatic case_lock(input int ratio);
        bit locked;
        limit = 6000;
        power_up();
        lock_at(ratio, 1'b0, locked);
        check(locked, $sformatf("LOCKED at N = %0d after %0d cycles", ratio, cycle));
        if (locked)
            check_calibration(ratio);
        finish_case();
    endtask

    task automatic case_no_band;
        bit reached;
        limit = 6000;
        plant.freq_scale = 0.5;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b0);
        wait_state(CAL_FAIL, LOCKED, 4000, reached);
        check(reached && state_now() == CAL_FAIL, "sequence ends in CAL_FAIL");
        expect_state(CAL_FAIL, 1, "no band reaches the target");
        check(force_on && fsel == 3'd2 && !cp_en, "CAL_FAIL forces 0.9 V with the pump off");
        finish_case();
    endtask

    task automatic case_gain_low;
        bit reached;
        limit = 6000;
        plant.gain_scale = 0.1;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b0);
        wait_state(CAL_FAIL, LOCKED, 4000, reached);
        check(reached && state_now() == CAL_FAIL, "sequence ends in CAL_FAIL");
        expect_state(CAL_FAIL, 3, "trim gain out of range");
        finish_case();
    endtask

    task automatic case_timeout;
        bit reached;
        real target;
        limit = 6000;
        plant.pump_off = 1'b1;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b0);
        wait_state(CLOSE, CAL_FAIL, 4000, reached);
        check(reached && state_now() == CLOSE, "reaches CLOSE");

        // Hold the loop 3 % fast at the forced voltage, so no three windows can pass as lock.
        cycles(40);
        target = 20.0 * REF_HZ;
        plant.freq_scale = plant.freq_scale * 1.03 * target / plant.freq_hz;
        wait_state(CAL_FAIL, LOCKED, 2000, reached);
        check(reached && state_now() == CAL_FAIL, "ACQUIRE ends in CAL_FAIL");
        expect_state(CAL_FAIL, 2, "acquisition timeout");
        finish_case();
    endtask

    // Leaving +-2 needs |sum| >= 3; one window more for the window in progress and one for quantisation.
    function automatic int sum_allowance(input real offset);
        return int'($ceil(3.0 / (64.0 * offset))) + 2;
    endfunction

    // Offset after lock with the pump off, flagged within `allowed` windows. With narrow set the bench
    // holds WIDE low from the offset on, so that the running sum alone must flag the loss.
    task automatic case_offset(input real offset, input int allowed, input bit narrow);
        bit locked, flagged;
        int windows;
        logic [7:0] value;
        limit = 8000 + 64 * allowed;
        power_up();
        lock_at(20, 1'b0, locked);
        check(locked, "LOCKED at N = 20");
        cycles(300);
        read_reg(ADDR_STATUS, value);
        check(!value[STATUS_LOSS], "no loss flagged before the offset");

        plant.pump_off   = 1'b1;
        plant.freq_scale = plant.freq_scale * (1.0 + offset);
        wide_held        = narrow;
        wide_level       = 1'b0;
        windows = 0;
        flagged = 1'b0;
        while (!flagged && windows < allowed + 4) begin
            @(negedge ref_clk);
            if (dut.monitor.done) begin
                windows++;
                flagged = dut.detector.loss_now;
            end
        end

        // STATUS read in the very cycle that raises LOSS
        addr = ADDR_STATUS;
        re   = 1'b1;
        @(negedge ref_clk);
        re = 1'b0;
        check(dut.detector.loss, "STATUS read in the cycle that raises LOSS");
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_LOSS] && windows <= allowed,
              $sformatf("loss flagged after %0d windows at %.2f %% (allowed %0d), kept over that read",
                        windows, 100.0 * offset, allowed));
        check(!value[STATUS_LOCK], "LOCK clear after the loss");
        read_reg(ADDR_STATUS, value);
        check(!value[STATUS_LOSS], "LOSS cleared by the next STATUS read");
        finish_case();
    endtask

    task automatic case_byte_pairs;
        bit locked;
        int low, high, ratio;
        logic [7:0] value;
        limit = 6000;
        ratio = 20;
        power_up();
        lock_at(ratio, 1'b0, locked);
        check(locked, "LOCKED at N = 20");
        read_pair(ADDR_C07_LOW, low);
        read_pair(ADDR_C11_LOW, high);
        note($sformatf("C07 %0d, C11 %0d in band %0d", low, high, band));
        check(high > 255, $sformatf("C11 %0d lies above 255", high));
        check(low == dut.trim.count_low && high == dut.trim.count_high,
              "pairs read back the trim's 10-bit counts");
        check(distance(high - expected_count(band, 1.1, ratio, 256)) <= 2.0,
              $sformatf("C11 %0d, model %.1f", high, expected_count(band, 1.1, ratio, 256)));
        read_pair(ADDR_COUNT_LOW, low);
        check(low >= 62 && low <= 66, $sformatf("COUNT %0d in lock", low));
        read_reg(ADDR_C11_HIGH, value);
        check(value == 8'(high >> 8), "a repeated high read returns the held bits");
        finish_case();
    endtask

    // A pair read with a window edge between its two bytes.
    task automatic case_pair_edge;
        bit reached;
        logic [7:0] low_byte, high_byte, next_low, next_high;
        int first_count, second_count;
        limit = 6000;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b0);
        wait_state(TRIM, CAL_FAIL, 4000, reached);
        check(reached && state_now() == TRIM, "reaches TRIM");

        // low byte after the 0.7 V window, high byte after the 1.1 V window
        @(posedge dut.trim.capture_low);
        cycles(2);
        first_count = dut.monitor.count;
        read_reg(ADDR_COUNT_LOW, low_byte);
        @(posedge dut.trim.capture_high);
        cycles(2);
        second_count = dut.monitor.count;
        read_reg(ADDR_COUNT_HIGH, high_byte);
        note($sformatf("count %0d before the edge, %0d after it", first_count, second_count));
        check((first_count >> 8) != (second_count >> 8), "the window edge changes the high bits");
        check({high_byte, low_byte} == 16'(first_count), $sformatf("pair reads %0d, the count at its low byte %0d",
                                                              {high_byte, low_byte}, first_count));
        read_reg(ADDR_COUNT_LOW, next_low);
        read_reg(ADDR_COUNT_HIGH, next_high);
        check({next_high, next_low} == 16'(second_count), $sformatf("next pair reads %0d", {next_high, next_low}));
        finish_case();
    endtask

    // N = 20 written during TRIM at N = 16 restarts at the FB wait with N = 20.
    task automatic case_n_in_trim;
        bit reached, locked;
        logic [7:0] value;
        limit = 9000;
        power_up();
        write_reg(ADDR_N, 8'd16);
        start_sequence(1'b0);
        wait_state(TRIM, CAL_FAIL, 4000, reached);
        check(reached && state_now() == TRIM, "reaches TRIM at N = 16");
        cycles(100);
        write_reg(ADDR_N, 8'd20);
        cycles(2);
        check(state_now() == FB_WAIT, $sformatf("write in TRIM restarts at the FB wait (state %0d)", state_now()));
        read_reg(ADDR_N_APPLIED, value);
        check(value == 20 && s == 3'd4, $sformatf("N_APPLIED %0d, s %0d", value, s));
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        check(locked && state_now() == LOCKED, "LOCKED at N = 20, no false CAL_FAIL");
        if (state_now() == LOCKED)
            check_calibration(20);
        finish_case();
    endtask

    // N written during BIAS updates the written value and the sequence goes on.
    task automatic case_n_in_bias;
        bit locked;
        int entries;
        logic [7:0] value;
        limit = 6000;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b0);
        cycles(50);
        check(state_now() == BIAS, "in BIAS");
        write_reg(ADDR_N, 8'd17);
        cycles(2);
        check(state_now() == BIAS, "write in BIAS keeps BIAS");
        read_reg(ADDR_N, value);
        check(value == 17, $sformatf("N reads back %0d", value));
        read_reg(ADDR_N_APPLIED, value);
        check(value == 20, $sformatf("N_APPLIED still %0d before SEARCH", value));
        entries = search_entries;
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        check(locked && state_now() == LOCKED, "LOCKED");
        check(search_entries - entries == 1, $sformatf("one SEARCH entry (%0d)", search_entries - entries));
        if (state_now() == LOCKED)
            check_calibration(17);
        finish_case();
    endtask

    // N written in LOCKED waits for START, and an automatic recalibration keeps the applied N.
    task automatic case_n_in_locked;
        bit locked, reached;
        logic [7:0] value;
        limit = 14000;
        power_up();
        lock_at(18, 1'b1, locked);
        check(locked, "LOCKED at N = 18 with AUTO");
        write_reg(ADDR_N, 8'd20);
        cycles(300);
        check(state_now() == LOCKED, "write in LOCKED keeps LOCKED");
        read_reg(ADDR_N_APPLIED, value);
        check(value == 18 && s == 3'd2, $sformatf("N_APPLIED %0d, s %0d after the write", value, s));

        // loss, automatic recalibration at the applied N
        force_loss(reached);
        check(reached, "loss with AUTO recalibrates from SEARCH");
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        check(locked && state_now() == LOCKED, "LOCKED again after the recalibration");
        read_reg(ADDR_N_APPLIED, value);
        check(value == 18 && s == 3'd2, $sformatf("N_APPLIED %0d, s %0d after the recalibration", value, s));

        restart(1'b0, reached);
        check(reached, "START in LOCKED goes to BIAS");
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        read_reg(ADDR_N_APPLIED, value);
        check(locked && state_now() == LOCKED && value == 20 && s == 3'd4,
              $sformatf("START applies N = 20 (N_APPLIED %0d)", value));
        finish_case();
    endtask

    // Three-cycle slip: loss flagged, lock declared again only after 16 windows. With the pump on
    // the loop wins the three edges back and the sum stays within +-2, so the loss is the width
    // check's, from two windows in a row with WIDE high. With hold set the pump is held off while
    // the edges are dropped, so the sum leaves +-2 as well.
    task automatic case_slip(input bit hold);
        bit locked;
        int windows, wide_count;
        logic [7:0] value;
        limit = 9000;
        power_up();
        lock_at(20, 1'b0, locked);
        check(locked, "LOCKED at N = 20");
        cycles(400);
        read_reg(ADDR_STATUS, value);
        plant.pump_off = hold;
        plant.drop_feedback(3);
        if (hold) begin
            cycles(8);
            plant.pump_off = 1'b0;
        end
        windows    = 0;
        wide_count = 0;
        while (!dut.detector.loss && windows < 6) begin
            @(posedge ref_clk);
            if (dut.monitor.done)
                windows++;
            if (dut.wide_sync)
                wide_count++;
        end
        note($sformatf("WIDE read high in %0d cycles up to the loss", wide_count));
        check(dut.detector.loss, $sformatf("slip flagged as a loss within %0d windows", windows));
        @(posedge ref_clk);
        windows = 0;
        while (!dut.detector.locked && windows < 40) begin
            @(posedge ref_clk);
            if (dut.monitor.done)
                windows++;
        end
        check(dut.detector.locked && windows >= 16 && windows <= 20,
              $sformatf("lock declared again after %0d windows (16 to 20)", windows));
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_LOCK] && value[STATUS_LOSS], $sformatf("STATUS 0x%02h: LOCK and LOSS set", value));
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_LOCK] && !value[STATUS_LOSS], $sformatf("STATUS 0x%02h: LOSS cleared by the read", value));
        check(state_now() == LOCKED, "state stays LOCKED without AUTO");
        finish_case();
    endtask

    task automatic case_bad_n;
        logic [7:0] value;
        limit = 2000;
        power_up();
        write_reg(ADDR_N, 8'd18);
        write_reg(ADDR_N, 8'd21);
        read_reg(ADDR_N, value);
        check(value == 18, $sformatf("N = 21 refused, N reads %0d", value));
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_ERR], "ERR set by N = 21");
        read_reg(ADDR_STATUS, value);
        check(!value[STATUS_ERR], "ERR cleared by the STATUS read");
        write_reg(ADDR_N, 8'd15);
        read_reg(ADDR_N, value);
        check(value == 18, $sformatf("N = 15 refused, N reads %0d", value));
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_ERR], "ERR set by N = 15");
        read_reg(ADDR_N_APPLIED, value);
        check(value == 20, $sformatf("N_APPLIED keeps its reset value %0d", value));
        finish_case();
    endtask

    // Loss with AUTO: SEARCH and TRIM again with the pump off and the force on.
    task automatic case_auto_recal;
        bit locked, reached;
        int entries;
        logic [7:0] value;
        limit = 10000;
        power_up();
        lock_at(19, 1'b1, locked);
        check(locked, "LOCKED at N = 19 with AUTO");
        cycles(200);
        entries = search_entries;
        force_loss(reached);
        check(reached, "loss with AUTO starts SEARCH");
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        check(locked && state_now() == LOCKED, "LOCKED after the recalibration");
        check(search_entries - entries == 1, $sformatf("one recalibration (%0d)", search_entries - entries));
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_LOSS] && value[STATUS_LOCK], $sformatf("STATUS 0x%02h: LOSS kept, LOCK set", value));
        if (state_now() == LOCKED)
            check_calibration(19);
        finish_case();
    endtask

    // A band whose count at the top of its range, 1.3 V, lies a little under W must end in CAL_FAIL.
    task automatic case_near_miss;
        bit reached;
        int entries, state, reason;
        limit = 12000;
        plant.freq_scale = 0.995 * 20.0 * REF_HZ / table_hz(0, top_volts(0));
        note($sformatf("freq_scale %.4f, band 0 counts %.2f at %.2f V", plant.freq_scale,
                       expected_count(0, top_volts(0), 20, 64), top_volts(0)));
        power_up();
        entries = search_entries;
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b1);
        wait_state(CAL_FAIL, CAL_FAIL, 11000, reached);
        read_state(state, reason);
        check(reached && state == CAL_FAIL, $sformatf("ends in CAL_FAIL, reason %0d", reason));
        check(reason == 1 || reason == 2, "reason 1 (no band reaches the target) or 2 (acquisition)");
        check(search_entries - entries <= 2, $sformatf("%0d SEARCH entries", search_entries - entries));
        finish_case();
    endtask

    // Losses after automatic recalibrations: one 64 windows after the lock recalibrates again, one
    // sooner ends in CAL_FAIL.
    task automatic case_repeat_loss;
        bit locked, reached;
        int entries, state, reason;
        limit = 14000;
        power_up();
        lock_at(20, 1'b1, locked);
        check(locked, "LOCKED at N = 20 with AUTO");
        entries = search_entries;

        force_loss(reached);
        check(reached, "first loss recalibrates");
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        check(locked && state_now() == LOCKED, "LOCKED after the first recalibration");
        wait_windows(66);
        force_loss(reached);
        check(reached, "a loss 66 windows after that lock recalibrates again");
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        check(locked && state_now() == LOCKED, "LOCKED after the second recalibration");
        wait_windows(4);

        force_loss(reached);
        read_state(state, reason);
        check(state == CAL_FAIL && reason == 2,
              $sformatf("a loss 4 windows after that lock ends in CAL_FAIL (state %0d, reason %0d)", state, reason));
        check(search_entries - entries == 2, $sformatf("%0d recalibrations", search_entries - entries));
        finish_case();
    endtask

    // Trim counts with a chosen difference, the band centred on the target by freq_scale. The counts
    // carry +-1 of quantisation, so the trim is repeated with gain_scale corrected until it gives
    // exactly the difference wanted.
    task automatic case_difference(input int wanted);
        bit reached;
        int picked, other, low, high, difference, state, reason, code, attempt;
        real aim, unit_gain;
        logic [7:0] value;
        limit = 9000;
        expected_band(20, picked, other);
        plant.freq_scale = 20.0 * REF_HZ / model_hz(picked, 0.9);
        unit_gain        = expected_difference(picked, 20);
        aim              = real'(wanted);
        power_up();
        write_reg(ADDR_N, 8'd20);
        difference = wanted + 100;
        attempt    = 0;
        while (difference != wanted && attempt < 4) begin
            plant.gain_scale = aim / unit_gain;
            restart(1'b0, reached);
            wait_state(CLOSE, CAL_FAIL, 4000, reached);
            read_pair(ADDR_C07_LOW, low);
            read_pair(ADDR_C11_LOW, high);
            difference = high - low;
            note($sformatf("gain_scale %.4f: C07 %0d, C11 %0d, difference %0d", plant.gain_scale, low, high,
                           difference));
            aim += 0.5 * (wanted - difference);
            attempt++;
        end
        check(reached, "trim ends");
        check(difference == wanted, $sformatf("difference %0d on trim %0d", difference, attempt));

        read_state(state, reason);
        if (difference <= 8) begin
            check(state == CAL_FAIL && reason == 3, $sformatf("difference %0d ends in reason 3 (state %0d, reason %0d)",
                                                              difference, state, reason));
        end else begin
            read_reg(ADDR_ICP, value);
            code = value[3:0];
            check(state == CLOSE || state == ACQUIRE, $sformatf("difference %0d goes on to CLOSE (state %0d)",
                                                                difference, state));
            check(code == trim_rule(difference), $sformatf("code %0d, rule gives %0d", code, trim_rule(difference)));
            read_reg(ADDR_STATUS, value);
            check(value[STATUS_CLAMP] == ((2 * TRIM_GAIN + difference) / (2 * difference) > 15),
                  $sformatf("CLAMP %0d", value[STATUS_CLAMP]));
        end
        finish_case();
    endtask

    // START written in a busy state restarts at BIAS.
    task automatic case_start_busy;
        bit reached, locked;
        limit = 8000;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b0);
        wait_state(SEARCH, CAL_FAIL, 2000, reached);
        cycles(150);
        restart(1'b0, reached);
        check(reached, "START in SEARCH goes to BIAS");
        check(!force_on || fsel == 3'd2, "BIAS forces 0.9 V");
        check(!vco_en && !rstb && en, "BIAS has the ring off and the divider in reset");
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        check(locked && state_now() == LOCKED, "LOCKED after the restart");
        finish_case();
    endtask

    // ------------------------------------------------------------------------------
    // Cases after lock and of the FB check
    // ------------------------------------------------------------------------------
    int status_reads  [11];
    int status_locked [11];
    int status_both;

    task automatic clear_status_log;
        for (int index = 0; index < 11; index++) begin
            status_reads[index]  = 0;
            status_locked[index] = 0;
        end
        status_both = 0;
    endtask

    // STATUS read over the bus, logged against the state that the read sampled
    task automatic logged_status(output logic [7:0] value);
        int state;
        @(negedge ref_clk);
        addr  = ADDR_STATUS;
        re    = 1'b1;
        state = state_now();
        @(negedge ref_clk);
        re    = 1'b0;
        value = rdata;
        status_reads[state]++;
        if (value[STATUS_LOCK])
            status_locked[state]++;
        if (value[STATUS_LOCK] && value[STATUS_CAL_FAIL])
            status_both++;
    endtask

    task automatic poll_status(input int budget, output bit ended);
        logic [7:0] value;
        int spent;
        spent = 0;
        ended = 1'b0;
        while (spent < budget && !ended) begin
            logged_status(value);
            spent += 2;
            ended = state_now() == LOCKED || state_now() == CAL_FAIL;
        end
    endtask

    // START from LOCKED with STATUS read in every state, then a restart that fails.
    task automatic case_restart_locked;
        bit locked, ended;
        int state;
        string names [11];
        logic [7:0] value;
        names = '{"RESET", "BIAS", "VCO_ON", "SEARCH", "TRIM", "CLOSE", "ACQUIRE", "LOCKED", "CAL_FAIL",
                  "FB_WAIT", "LOST"};
        limit = 9000;
        power_up();
        lock_at(20, 1'b0, locked);
        check(locked, "LOCKED at N = 20");

        clear_status_log();
        start_sequence(1'b0);
        poll_status(4000, ended);
        check(ended && state_now() == LOCKED, "LOCKED again after START");
        for (state = BIAS; state <= FB_WAIT; state++)
            if (state != LOCKED && state != CAL_FAIL)
                check(status_reads[state] > 0 && status_locked[state] == 0,
                      $sformatf("%s: LOCK set in %0d of %0d STATUS reads", names[state], status_locked[state],
                                status_reads[state]));
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_LOCK], $sformatf("STATUS 0x%02h in LOCKED", value));

        clear_status_log();
        start_sequence(1'b0);
        wait_state(BIAS, BIAS, 4, ended);
        plant.freq_scale = 0.5;
        poll_status(4000, ended);
        check(ended && state_now() == CAL_FAIL, "a restart with no band ends in CAL_FAIL");
        logged_status(value);
        check(status_both == 0 && !value[STATUS_LOCK] && value[STATUS_CAL_FAIL],
              $sformatf("LOCK and CAL_FAIL together in %0d reads, last STATUS 0x%02h", status_both, value));
        for (state = BIAS; state <= FB_WAIT; state++)
            if (state != LOCKED)
                check(status_locked[state] == 0, $sformatf("%s: LOCK set in %0d of %0d STATUS reads of the failed restart",
                                                            names[state], status_locked[state], status_reads[state]));
        finish_case();
    endtask

    // The ring stopped for a while with AUTO set: FB wait, no search on absent FB, then lock again.
    task automatic case_fb_stop(input int stop_cycles);
        bit locked;
        int entries, blind_searches, waits, failures, state, reason;
        real scale;
        limit = 4000 + stop_cycles + 4000;
        power_up();
        lock_at(20, 1'b1, locked);
        check(locked, "LOCKED at N = 20 with AUTO");
        cycles(100);

        entries          = search_entries;
        blind_searches   = 0;
        waits            = 0;
        failures         = 0;
        scale            = plant.freq_scale;
        plant.freq_scale = 0.0;
        repeat (stop_cycles) begin
            @(posedge ref_clk);
            #1;
            if (state_now() == SEARCH || state_now() == TRIM)
                blind_searches++;
            if (state_now() == FB_WAIT && dut.sequencer.step == 3'd0)
                waits++;
            if (state_now() == CAL_FAIL)
                failures++;
        end
        plant.freq_scale = scale;
        note($sformatf("ring stopped %0d cycles: %0d FB waits, state %0d", stop_cycles, waits, state_now()));
        check(waits >= 1 && blind_searches == 0 && failures == 0,
              $sformatf("FB wait with no search while FB is absent (%0d waits, %0d search cycles, %0d CAL_FAIL cycles)",
                        waits, blind_searches, failures));
        check(waits == (stop_cycles + FB_WAIT_CYCLES - 1) / FB_WAIT_CYCLES,
              $sformatf("%0d FB waits, one for each %0d cycles of absent FB", waits, FB_WAIT_CYCLES));

        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        read_state(state, reason);
        check(locked && state == LOCKED && reason == 0,
              $sformatf("LOCKED again once FB returns (state %0d, reason %0d)", state, reason));
        check(search_entries - entries == 1, $sformatf("one search after FB returns (%0d)", search_entries - entries));
        if (state == LOCKED)
            check_calibration(20);
        finish_case();
    endtask

    // FB gone for good with AUTO set: the bounded retries end in CAL_FAIL with reason 4.
    task automatic case_fb_gone;
        bit locked, reached;
        int entries, waits, state, reason;
        limit = 9000;
        power_up();
        lock_at(20, 1'b1, locked);
        check(locked, "LOCKED at N = 20 with AUTO");
        entries          = search_entries;
        waits            = 0;
        plant.freq_scale = 0.0;
        reached          = 1'b0;
        while (!reached) begin
            @(posedge ref_clk);
            #1;
            if (state_now() == FB_WAIT && dut.sequencer.step == 3'd0)
                waits++;
            reached  = state_now() == CAL_FAIL || state_now() == SEARCH;
        end
        read_state(state, reason);
        check(state == CAL_FAIL && reason == 4, $sformatf("ends in CAL_FAIL, reason %0d (FB absent is 4)", reason));
        check(waits == 4, $sformatf("%0d FB waits, the first and three retries", waits));
        check(search_entries == entries, "no search while FB is absent");
        finish_case();
    endtask

    // START with the ring never running ends in CAL_FAIL with reason 4 after one FB wait.
    task automatic case_fb_absent_start;
        bit reached;
        int state, reason, started;
        limit = 4000;
        plant.freq_scale = 0.0;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b1);
        started = cycle;
        wait_state(CAL_FAIL, SEARCH, 3000, reached);
        read_state(state, reason);
        check(state == CAL_FAIL && reason == 4, $sformatf("START ends in CAL_FAIL, reason %0d (FB absent is 4)", reason));
        check(search_entries == 0, $sformatf("%0d SEARCH entries without FB", search_entries));
        check(cycle - started < 150 + SETTLE_CYCLES + FB_WAIT_CYCLES + 40,
              $sformatf("CAL_FAIL %0d cycles after START, one FB wait", cycle - started));
        finish_case();
    endtask

    // N written during the FB wait restarts the wait and applies the new N.
    task automatic case_n_in_fb_wait;
        bit reached, locked;
        real scale;
        logic [7:0] value;
        limit = 7000;
        scale            = plant.freq_scale;
        plant.freq_scale = 0.0;
        power_up();
        write_reg(ADDR_N, 8'd16);
        start_sequence(1'b0);
        wait_state(FB_WAIT, FB_WAIT, 1000, reached);
        check(reached, "reaches the FB wait with the ring stopped");
        cycles(600);
        write_reg(ADDR_N, 8'd18);
        cycles(2);
        check(state_now() == FB_WAIT && dut.sequencer.windows == 0,
              $sformatf("write in the FB wait restarts it (state %0d, %0d windows)", state_now(), dut.sequencer.windows));
        read_reg(ADDR_N_APPLIED, value);
        check(value == 18 && s == 3'd2, $sformatf("N_APPLIED %0d, s %0d", value, s));
        cycles(600);
        check(state_now() == FB_WAIT, $sformatf("still in the FB wait 600 cycles on (state %0d)", state_now()));
        plant.freq_scale = scale;
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        check(locked && state_now() == LOCKED, "LOCKED at N = 18 once the ring runs");
        if (state_now() == LOCKED)
            check_calibration(18);
        finish_case();
    endtask

    // A loss without AUTO in its own state, which judges on and returns to LOCKED.
    task automatic case_lost;
        bit locked;
        int state, reason, windows;
        real scale;
        logic [7:0] value;
        limit = 9000;
        power_up();
        lock_at(20, 1'b0, locked);
        check(locked, "LOCKED at N = 20");
        cycles(200);

        scale            = plant.freq_scale;
        plant.pump_off   = 1'b1;
        plant.freq_scale = scale * 1.03;
        while (!dut.detector.loss)
            @(posedge ref_clk);
        plant.pump_off   = 1'b0;
        plant.freq_scale = scale;
        cycles(2);
        read_state(state, reason);
        read_reg(ADDR_STATUS, value);
        check(state == LOST && !value[STATUS_LOCK] && value[STATUS_LOSS],
              $sformatf("after the loss STATE %0d, STATUS 0x%02h (LOST, LOCK clear, LOSS set)", state, value));
        check(cp_en && !force_on, "the loop stays closed in LOST");

        windows = 0;
        while (state_now() == LOST && windows < 40) begin
            @(posedge ref_clk);
            if (dut.monitor.done)
                windows++;
        end
        check(state_now() == LOCKED && windows >= RETURN_RUN && windows <= RETURN_RUN + 8,
              $sformatf("LOCKED again after %0d windows in LOST (state %0d)", windows, state_now()));
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_LOCK], $sformatf("STATUS 0x%02h: LOCK set again", value));
        finish_case();
    endtask

    // N written in LOST restarts at the FB wait with the new N.
    task automatic case_n_in_lost;
        bit locked, reached;
        real scale;
        logic [7:0] value;
        limit = 10000;
        power_up();
        lock_at(20, 1'b0, locked);
        check(locked, "LOCKED at N = 20");
        scale            = plant.freq_scale;
        plant.pump_off   = 1'b1;
        plant.freq_scale = scale * 1.03;
        wait_state(LOST, LOST, 1000, reached);
        check(reached, "loss without AUTO enters LOST");
        plant.pump_off   = 1'b0;
        plant.freq_scale = scale;
        cycles(100);
        write_reg(ADDR_N, 8'd18);
        cycles(2);
        check(state_now() == FB_WAIT, $sformatf("write in LOST restarts at the FB wait (state %0d)", state_now()));
        wait_state(LOCKED, CAL_FAIL, 4000, locked);
        read_reg(ADDR_N_APPLIED, value);
        check(locked && state_now() == LOCKED && value == 18, $sformatf("LOCKED at N_APPLIED %0d", value));
        if (state_now() == LOCKED)
            check_calibration(18);
        finish_case();
    endtask

    // The pump held off with the ring a little off target after the release must never read LOCKED.
    task automatic case_open_loop(input real offset);
        bit reached;
        int locked_cycles, state, reason;
        limit = 6000;
        plant.pump_off = 1'b1;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b0);
        wait_state(CLOSE, CAL_FAIL, 4000, reached);
        check(reached && state_now() == CLOSE, "reaches CLOSE");
        cycles(40);
        plant.freq_scale = plant.freq_scale * (1.0 + offset) * 20.0 * REF_HZ / plant.freq_hz;
        cycles(1);
        note($sformatf("ring %.4f MHz against %.1f MHz", plant.freq_hz / 1.0e6, 20.0 * REF_HZ / 1.0e6));

        watch_locked(2000, locked_cycles);
        read_state(state, reason);
        check(locked_cycles == 0, $sformatf("open loop %.1f %% off never reads LOCKED (%0d cycles)",
                                            100.0 * offset, locked_cycles));
        check(state == CAL_FAIL && reason == 2, $sformatf("ACQUIRE ends in CAL_FAIL, reason %0d", reason));
        finish_case();
    endtask

    // From LOCKED without AUTO, the pump held off with the ring a little off target: LOST must never
    // return to LOCKED.
    task automatic case_lost_open(input real offset);
        bit locked, reached;
        int locked_cycles;
        limit = 4000 + 3000 + 64 * 48 + 200;
        power_up();
        lock_at(20, 1'b0, locked);
        check(locked, "LOCKED at N = 20");
        cycles(200);
        plant.pump_off   = 1'b1;
        plant.freq_scale = plant.freq_scale * (1.0 + offset);
        wait_state(LOST, LOST, 3000, reached);
        check(reached, $sformatf("open loop %.2f %% off enters LOST", 100.0 * offset));

        locked_cycles = 0;
        repeat (64 * 48) begin
            @(posedge ref_clk);
            #1;
            if (dut.registers.locked || dut.detector.locked || state_now() == LOCKED)
                locked_cycles++;
        end
        check(locked_cycles == 0 && state_now() == LOST,
              $sformatf("open loop %.2f %% off never reads LOCKED over 48 windows in LOST (%0d cycles, state %0d)",
                        100.0 * offset, locked_cycles, state_now()));
        finish_case();
    endtask

    // Power-up, N = 20 and START, up to the first cycle of ACQUIRE
    task automatic reach_acquire;
        bit reached;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b0);
        wait_state(ACQUIRE, CAL_FAIL, 4000, reached);
        check(reached && state_now() == ACQUIRE, "reaches ACQUIRE");
    endtask

    // WIDE held high by the bench while the loop locks: the first lock must wait for it, up to the
    // acquisition timeout.
    task automatic case_wide_stuck;
        int locked_cycles, model_wide, last_wide, judged, run, state, reason;
        limit = 6000;
        wide_held  = 1'b1;
        wide_level = 1'b1;
        reach_acquire();

        locked_cycles = 0;
        judged        = 0;
        run           = 0;
        model_wide    = 0;
        last_wide     = -1;
        while (state_now() == ACQUIRE) begin
            @(posedge ref_clk);
            if (dut.lock_judge) begin
                judged++;
                run        = dut.detector.inside_one ? run + 1 : 0;
                last_wide  = model_wide;
                model_wide = 0;
            end
            if (wide_model)
                model_wide++;
            #1;
            if (dut.registers.locked || dut.detector.locked || state_now() == LOCKED)
                locked_cycles++;
        end
        read_state(state, reason);
        check(run >= FIRST_RUN && last_wide == 0,
              $sformatf("the loop locks: last %0d windows within +-1, the model's WIDE high in %0d cycles of the last",
                        run, last_wide));
        check(locked_cycles == 0, $sformatf("WIDE held high never reads LOCKED (%0d cycles)", locked_cycles));
        check(state == CAL_FAIL && reason == 2,
              $sformatf("ACQUIRE ends in CAL_FAIL after %0d windows, reason %0d", judged, reason));
        finish_case();
    endtask

    // First lock of the tt plant at N = 20, counted in windows from ACQUIRE.
    task automatic case_first_lock;
        int judged;
        limit = 6000;
        reach_acquire();
        judged = 0;
        while (state_now() == ACQUIRE) begin
            @(posedge ref_clk);
            if (dut.lock_judge) begin
                judged++;
                note($sformatf("window %0d: count %0d, sum %0d, phase-good %0d", judged, dut.count,
                               dut.detector.sum_next, dut.detector.phase_good));
            end
            #1;
        end
        check(state_now() == LOCKED && judged <= 6,
              $sformatf("LOCKED after %0d windows of ACQUIRE (state %0d), 6 allowed", judged, state_now()));
        finish_case();
    endtask

    // Three FB edges dropped late in the first ACQUIRE window with the pump on: it reads -2, the
    // loop wins two edges back, and lock must follow a first run from the second window.
    task automatic case_pull_in;
        bit reached;
        int judged, first_sum, lock_window;
        limit = 6000;
        reach_acquire();
        while (!(dut.monitor.active && dut.monitor.remaining == 9'd6))
            @(posedge ref_clk);
        plant.drop_feedback(3);

        judged      = 0;
        first_sum   = 0;
        lock_window = 0;
        reached     = 1'b0;
        while (!reached) begin
            @(posedge ref_clk);
            if (dut.lock_judge) begin
                judged++;
                if (judged == 1)
                    first_sum = dut.detector.sum_next;
                note($sformatf("window %0d: count %0d, sum %0d", judged, dut.count, dut.detector.sum_next));
            end
            #1;
            if (state_now() == LOCKED && lock_window == 0)
                lock_window = judged;
            reached = state_now() == LOCKED || state_now() == CAL_FAIL;
        end
        check(first_sum == -2 || first_sum == 2, $sformatf("first window's sum %0d", first_sum));
        check(state_now() == LOCKED, $sformatf("LOCKED, not CAL_FAIL (state %0d)", state_now()));
        check(lock_window >= FIRST_RUN + 1 && lock_window <= FIRST_RUN + 3,
              $sformatf("LOCKED at window %0d, after a run of %0d from the second", lock_window, FIRST_RUN));
        finish_case();
    endtask

    // ICP_OVR with code 0 is refused with ERR; a nonzero code is taken at CLOSE.
    task automatic case_icp_zero;
        bit reached;
        logic [7:0] value;
        limit = 4000;
        power_up();
        read_reg(ADDR_STATUS, value);
        write_reg(ADDR_ICP, 8'd0);
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_ERR], $sformatf("ICP = 0 sets ERR (STATUS 0x%02h)", value));
        write_reg(ADDR_CTRL, 8'h04);
        read_reg(ADDR_CTRL, value);
        check(!value[2], "ICP_OVR refused while the ICP register holds 0");
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_ERR], $sformatf("ICP_OVR on code 0 sets ERR (STATUS 0x%02h)", value));

        write_reg(ADDR_ICP, 8'd6);
        write_reg(ADDR_CTRL, 8'h04);
        write_reg(ADDR_ICP, 8'd0);
        read_reg(ADDR_CTRL, value);
        check(value[2], "ICP_OVR taken on code 6");
        read_reg(ADDR_STATUS, value);
        check(value[STATUS_ERR], "a later ICP = 0 sets ERR");
        read_reg(ADDR_STATUS, value);
        check(!value[STATUS_ERR], "ERR cleared by the read");

        write_reg(ADDR_N, 8'd20);
        write_reg(ADDR_CTRL, 8'h05);
        wait_state(CLOSE, CAL_FAIL, 3000, reached);
        cycles(2);
        check(reached && icp == 4'd6, $sformatf("override code at CLOSE %0d, 6 written", icp));
        finish_case();
    endtask

    // FB at 17 pulses a REF cycle counts 1088 a window, 64 modulo 1024, and must never read LOCKED.
    task automatic case_overflow;
        bit reached;
        int locked_cycles, state, reason, count;
        logic [7:0] value;
        limit = 6000;
        power_up();
        write_reg(ADDR_N, 8'd20);
        start_sequence(1'b0);
        wait_state(CLOSE, CAL_FAIL, 4000, reached);
        check(reached && state_now() == CLOSE, "reaches CLOSE");
        fb_fast = 1'b1;

        watch_locked(2000, locked_cycles);
        read_state(state, reason);
        check(locked_cycles == 0, $sformatf("FB at 17 times its target never reads LOCKED (%0d cycles)", locked_cycles));
        check(state == CAL_FAIL && reason == 2, $sformatf("ends in CAL_FAIL, reason %0d", reason));
        wait_windows(2);
        read_reg(ADDR_STATUS, value);
        read_pair(ADDR_COUNT_LOW, count);
        check(value[STATUS_OVERFLOW] && count == 1023,
              $sformatf("STATUS 0x%02h with OVERFLOW, COUNT %0d (1023)", value, count));
        finish_case();
    endtask

    // Every output known from the first REF edge with reset asserted, FB idle.
    task automatic case_reset;
        int unknown_bits;
        logic [25:0] seen;
        logic [7:0]  value;
        fb_idle = 1'b1;
        seen    = '0;
        limit   = 2000;
        rst_n   = 1'b0;
        repeat (20) begin
            @(posedge ref_clk);
            #1;
            for (int index = 0; index < 26; index++)
                if ($isunknown(outputs_now[index]))
                    seen[index] = 1'b1;
        end
        @(negedge ref_clk);
        rst_n = 1'b1;
        fork
            begin
                cycles(10);
                write_reg(ADDR_CTRL, 8'h01);
                read_reg(ADDR_STATUS, value);
            end
            repeat (300) begin
                @(posedge ref_clk);
                #1;
                for (int index = 0; index < 26; index++)
                    if ($isunknown(outputs_now[index]))
                        seen[index] = 1'b1;
            end
        join
        unknown_bits = $countones(seen);
        $display("xoutputs %0d", unknown_bits);
        $display("end %s cycles %0d", case_name, cycle);
        $finish(0);
    endtask

    // ------------------------------------------------------------------------------
    // Dispatch
    // ------------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("error no +case=NAME");
            $finish(0);
        end
        $display("case %s", case_name);
        if (case_name == "lock_n16")             case_lock(16);
        else if (case_name == "lock_n17")        case_lock(17);
        else if (case_name == "lock_n18")        case_lock(18);
        else if (case_name == "lock_n19")        case_lock(19);
        else if (case_name == "lock_n20")        case_lock(20);
        else if (case_name == "no_band")         case_no_band();
        else if (case_name == "gain_low")        case_gain_low();
        else if (case_name == "offset_1pct")     case_offset(0.01, sum_allowance(0.01), 1'b0);
        else if (case_name == "offset_3pct")     case_offset(0.03, sum_allowance(0.03), 1'b0);
        else if (case_name == "offset_narrow")   case_offset(0.01, sum_allowance(0.01), 1'b1);
        else if (case_name == "open_locked_0p05pct") case_offset(0.0005, 4, 1'b0);
        else if (case_name == "byte_pairs")      case_byte_pairs();
        else if (case_name == "pair_edge")       case_pair_edge();
        else if (case_name == "n_in_trim")       case_n_in_trim();
        else if (case_name == "n_in_bias")       case_n_in_bias();
        else if (case_name == "n_in_locked")     case_n_in_locked();
        else if (case_name == "slip")            case_slip(1'b0);
        else if (case_name == "slip_held")       case_slip(1'b1);
        else if (case_name == "bad_n")           case_bad_n();
        else if (case_name == "timeout")         case_timeout();
        else if (case_name == "auto_recal")      case_auto_recal();
        else if (case_name == "near_miss")       case_near_miss();
        else if (case_name == "repeat_loss")     case_repeat_loss();
        else if (case_name == "clamp_edge_low")  case_difference(clamp_edge() - 1);
        else if (case_name == "clamp_edge_high") case_difference(clamp_edge());
        else if (case_name == "difference_neg")  case_difference(-20);
        else if (case_name == "start_busy")      case_start_busy();
        else if (case_name == "restart_locked")  case_restart_locked();
        else if (case_name == "fb_stop_10us")    case_fb_stop(500);
        else if (case_name == "fb_stop_60us")    case_fb_stop(3000);
        else if (case_name == "fb_gone")         case_fb_gone();
        else if (case_name == "fb_absent_start") case_fb_absent_start();
        else if (case_name == "n_in_fb_wait")    case_n_in_fb_wait();
        else if (case_name == "lost")            case_lost();
        else if (case_name == "n_in_lost")       case_n_in_lost();
        else if (case_name == "open_0p3pct")     case_open_loop(0.003);
        else if (case_name == "open_0p6pct")     case_open_loop(-0.006);
        else if (case_name == "open_0p1pct")     case_open_loop(0.001);
        else if (case_name == "lost_open_0p15pct") case_lost_open(0.0015);
        else if (case_name == "wide_stuck")      case_wide_stuck();
        else if (case_name == "first_lock")      case_first_lock();
        else if (case_name == "pull_in")         case_pull_in();
        else if (case_name == "icp_zero")        case_icp_zero();
        else if (case_name == "overflow")        case_overflow();
        else if (case_name == "reset")           case_reset();
        else begin
            $display("error unknown case %s", case_name);
            $finish(0);
        end
    end

endmodule
