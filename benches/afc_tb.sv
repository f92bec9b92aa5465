// ermlc band selection bench
`timescale 1ns/1fs

module afc_tb;

    localparam real REF_HALF_NS = 15.625;
    localparam real REF_MHZ = 32.0;
    localparam real PRESCALE = 16.0;
    localparam real MARGIN_MHZ = 40.0;
    localparam real CAL_LIMIT_US = 12.0;
    localparam int CHANNELS = 40;
    localparam int CYCLE_LIMIT = 2000;
    localparam int SEED = 1201;
    localparam int OFFSET_LOW = -40;
    localparam int OFFSET_HIGH = 100;

    // tuning points of a table row
    localparam int TOP = 0;
    localparam int MID = 1;
    localparam int BOTTOM = 2;

    `include "afc_tables.svh"

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       auto = 1'b0;
    logic       start = 1'b0;
    logic [5:0] channel = '0;
    logic [2:0] code_in = '0;
    logic       fdiv = 1'b0;
    wire  [2:0] code;
    wire        pre_en, hold, busy, done, error;

    ermlc_afc dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .auto(auto), .start(start), .channel(channel),
        .code_in(code_in), .fdiv(fdiv), .code(code), .pre_en(pre_en), .hold(hold),
        .busy(busy), .done(done), .error(error)
    );

    always #(REF_HALF_NS) clk_ref = ~clk_ref;

    // oscillator and prescaler
    int  table_index = 0;
    bit  tank_on = 1'b1;
    int  seed = SEED;

    function automatic real freq_mhz(input int index, input int value, input int point);
        return table_khz[(index * 8 + value) * 3 + point] / 1000.0;
    endfunction

    // Start each burst at a random phase of clk_ref, so that the counts cover both
    // roundings of the window.
    always begin
        wait (pre_en === 1'b1 && tank_on);
        #(8000.0 / freq_mhz(table_index, code, MID) * $dist_uniform(seed, 0, 999) / 1000.0);
        while (pre_en === 1'b1 && tank_on) begin
            fdiv = ~fdiv;
            #(8000.0 / freq_mhz(table_index, code, MID));
        end
    end

    // check bookkeeping
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // calibration record
    int         trials_seen;
    logic [2:0] trial_code [0:3];
    logic [9:0] trial_count [0:3];
    logic [2:0] final_code;
    bit         ended;
    logic       ended_done, ended_error;
    bit         together, cleared, status_seen;
    int         busy_rises, rise_cycle, end_cycle;
    real        start_time, done_time;

    always @(posedge done) done_time = $realtime;

    task automatic begin_calibration;
        @(negedge clk_ref);
        start = 1'b1;
        start_time = $realtime;
        done_time = -1.0;
        repeat (2) @(negedge clk_ref);
        start = 1'b0;
    endtask

    // Run one calibration and record what it shows at every falling clk_ref edge. A pulse of
    // start is added at cycle extra_start when that is positive.
    task automatic calibrate(input int extra_start);
        logic [2:0] last_code;
        bit was_busy;

        trials_seen = 0;
        ended = 1'b0;
        together = 1'b1;
        cleared = 1'b1;
        status_seen = 1'b0;
        busy_rises = 0;
        rise_cycle = -1;
        end_cycle = -1;
        was_busy = 1'b0;

        @(negedge clk_ref);
        start = 1'b1;
        start_time = $realtime;
        done_time = -1.0;
        for (int cycle = 1; cycle <= CYCLE_LIMIT && !ended; cycle++) begin
            @(negedge clk_ref);
            if (cycle == 2 || (extra_start > 0 && cycle == extra_start + 2))
                start = 1'b0;
            if (extra_start > 0 && cycle == extra_start)
                start = 1'b1;

            if (busy !== hold || busy !== pre_en)
                together = 1'b0;
            if (busy === 1'b1 && (done !== 1'b0 || error !== 1'b0))
                status_seen = 1'b1;

            if (busy === 1'b1 && !was_busy) begin
                busy_rises++;
                if (rise_cycle < 0)
                    rise_cycle = cycle;
                if (done !== 1'b0 || error !== 1'b0)
                    cleared = 1'b0;
                last_code = code;
            end else if (was_busy && (busy !== 1'b1 || code !== last_code)) begin
                if (trials_seen < 4) begin
                    trial_code[trials_seen] = last_code;
                    trial_count[trials_seen] = dut.count;
                end
                trials_seen++;
                last_code = code;
                if (busy !== 1'b1) begin
                    ended = 1'b1;
                    end_cycle = cycle;
                    final_code = code;
                    ended_done = done;
                    ended_error = error;
                end
            end
            was_busy = busy === 1'b1;
        end
        start = 1'b0;
    endtask

    // reference of the logic's own arithmetic
    function automatic int target_of(input int ch, input int offset);
        return 1201 + ch - offset;
    endfunction

    function automatic real counts(input int index, input int value);
        return freq_mhz(index, value, MID) * dut.WINDOW_CYCLES / REF_MHZ / PRESCALE;
    endfunction

    function automatic int next_trial(input int value, input int bit_index, input bit keep);
        int next;
        next = keep ? value : value & ~(1 << bit_index);
        if (bit_index > 0)
            next = next | (1 << (bit_index - 1));
        return next;
    endfunction

    // Every code that a correct logic can end on: both decisions are open where the two
    // roundings of a count fall on either side of the target.
    function automatic logic [7:0] possible_codes(input int index, input int ch,
                                                   input int offset);
        logic [7:0] now, later;
        int target, low, high;
        real n;

        target = target_of(ch, offset);
        now = 8'b0001_0000;
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            later = '0;
            for (int value = 0; value < 8; value++) begin
                if (now[value]) begin
                    n = counts(index, value);
                    low = $rtoi($floor(n));
                    high = $rtoi($ceil(n));
                    for (int keep = 0; keep < 2; keep++)
                        if ((4 * low >= target) == keep || (4 * high >= target) == keep)
                            later[next_trial(value, bit_index, keep)] = 1'b1;
                end
            end
            now = later;
        end
        return now;
    endfunction

    function automatic real margin_top(input int index, input int ch, input int value);
        return freq_mhz(index, value, TOP) - (2402.0 + 2.0 * ch);
    endfunction

    function automatic real margin_bottom(input int index, input int ch, input int value);
        return (2402.0 + 2.0 * ch) - freq_mhz(index, value, BOTTOM);
    endfunction

    function automatic bit keeps_margin(input int index, input int ch, input logic [7:0] codes);
        for (int value = 0; value < 8; value++)
            if (codes[value] && (margin_top(index, ch, value) < MARGIN_MHZ
                                 || margin_bottom(index, ch, value) < MARGIN_MHZ))
                return 1'b0;
        return 1'b1;
    endfunction

    // margins and times over the table sweep
    real   least_top = 1.0e9;
    real   least_bottom = 1.0e9;
    string least_top_where = "none";
    string least_bottom_where = "none";
    int    tied_trials = 0;
    real   longest_us = 0.0;
    string longest_where = "none";
    real   table_top, table_bottom;
    int    table_low_code, table_high_code;

    // Judge the recorded calibration against the reference.
    task automatic judge(input int index, input int ch);
        string where, seen, action;
        int target, predicted, low, high, decision;
        logic [2:0] next_code;
        bit keep_low, keep_high;
        real n, took, top, bottom;

        where = $sformatf("%s, channel %0d", table_name[index], ch);
        target = target_of(ch, dut.OFFSET);

        // sequence and time
        took = (done_time - start_time) / 1000.0;
        check(ended && together && cleared && busy_rises == 1 && rise_cycle <= 2
              && trials_seen == 3
              && ended_done === 1'b1 && ended_error === 1'b0 && !status_seen,
              $sformatf({"sequence (%s): ended %0d, busy/hold/pre_en together %0d, ",
                         "done/error cleared at start %0d, busy rises %0d at cycle %0d, trials %0d, ",
                         "done %b and error %b at the end, done or error while busy %0d"},
                        where, ended, together, cleared, busy_rises, rise_cycle, trials_seen,
                        ended_done, ended_error, status_seen));
        check(ended && done_time > start_time && took <= CAL_LIMIT_US,
              $sformatf("calibration time (%s): %.3f us", where, took));
        if (ended && done_time > start_time && took > longest_us) begin
            longest_us = took;
            longest_where = where;
        end

        // trials
        predicted = 4;
        for (int trial = 0; trial < 3; trial++) begin
            int bit_index;
            bit_index = 2 - trial;
            n = counts(index, predicted);
            low = $rtoi($floor(n));
            high = $rtoi($ceil(n));
            keep_low = 4 * low >= target;
            keep_high = 4 * high >= target;
            if (trial >= trials_seen || (trial == trials_seen - 1 && !ended)) begin
                check(1'b0, $sformatf("trial %0d count (%s): trial not seen", trial + 1, where));
                check(1'b0, $sformatf("trial %0d decision (%s): trial not seen", trial + 1,
                                      where));
                predicted = next_trial(predicted, bit_index, keep_low);
                continue;
            end
            check(trial_code[trial] === 3'(predicted)
                  && (trial_count[trial] === 10'(low) || trial_count[trial] === 10'(high)),
                  $sformatf("trial %0d count (%s): code %0d count %0d, expected code %0d count %0d or %0d",
                            trial + 1, where, trial_code[trial], trial_count[trial], predicted,
                            low, high));

            seen = (trial + 1 < trials_seen) ? "next trial" : "result";
            next_code = (trial + 1 < trials_seen) ? trial_code[trial + 1] : final_code;
            decision = next_code[bit_index];
            action = decision ? "kept" : "cleared";
            check(!$isunknown(next_code) && !$isunknown(trial_count[trial])
                  && (keep_low != keep_high || decision == keep_low)
                  && decision == (4 * trial_count[trial] >= target),
                  $sformatf({"trial %0d decision (%s): bit %0d %s from the %s, count %0d ",
                             "against target %0d quarter counts, N %.3f"},
                            trial + 1, where, bit_index, action, seen,
                            trial_count[trial], target, n));
            if (keep_low != keep_high) begin
                tied_trials++;
                predicted = next_trial(predicted, bit_index, decision);
            end else begin
                predicted = next_trial(predicted, bit_index, keep_low);
            end
        end

        // exact code and tuning range
        check(ended && final_code === 3'(predicted),
              $sformatf("code (%s): %0d, expected %0d", where, final_code, predicted));
        if ($isunknown(final_code)) begin
            check(1'b0, $sformatf("margin (%s): code unknown", where));
        end else begin
            top = margin_top(index, ch, final_code);
            bottom = margin_bottom(index, ch, final_code);
            check(top >= MARGIN_MHZ && bottom >= MARGIN_MHZ,
                  $sformatf("margin (%s): code %0d leaves %.1f MHz to 0.2 V and %.1f MHz to 1.5 V",
                            where, final_code, top, bottom));
            if (top < least_top) begin
                least_top = top;
                least_top_where = where;
            end
            if (bottom < least_bottom) begin
                least_bottom = bottom;
                least_bottom_where = where;
            end
            if (top < table_top)
                table_top = top;
            if (bottom < table_bottom)
                table_bottom = bottom;
            if (int'(final_code) < table_low_code)
                table_low_code = final_code;
            if (int'(final_code) > table_high_code)
                table_high_code = final_code;
        end
    endtask

    // Recover from a calibration that never ended, so the next cases still run.
    task automatic reset_logic;
        @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
    endtask

    task automatic calibrate_and_judge(input int index, input int ch, input int extra_start);
        table_index = index;
        channel = 6'(ch);
        calibrate(extra_start);
        judge(index, ch);
        if (!ended)
            reset_logic();
    endtask

    // Wait for busy to fall, at most limit cycles, and return the cycles taken.
    task automatic wait_idle(input int limit, output int cycles);
        cycles = 0;
        while (busy !== 1'b0 && cycles < limit) begin
            @(negedge clk_ref);
            cycles++;
        end
    endtask

    task automatic wait_trials(input int trials);
        logic [2:0] last_code;
        int changes, cycles;
        changes = 0;
        cycles = 0;
        last_code = code;
        while (changes < trials && busy === 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk_ref);
            cycles++;
            if (code !== last_code)
                changes++;
            last_code = code;
        end
    endtask

    // Calibrate on channel_a, then stop fdiv during trial stop_trial (0 for a start with fdiv
    // still) of a calibration on channel_b.
    task automatic fdiv_stop_case(input int channel_a, input int channel_b, input int stop_trial,
                                  input string label);
        logic [2:0] previous;
        int cycles, limit;
        real stopped;

        calibrate_and_judge(0, channel_a, 0);
        previous = code;
        channel = 6'(channel_b);
        if (stop_trial == 0) begin
            tank_on = 1'b0;
            begin_calibration();
            stopped = start_time;
            limit = dut.SETTLE_CYCLES + dut.WINDOW_CYCLES + dut.TIMEOUT_CYCLES + 6;
        end else begin
            begin_calibration();
            wait_trials(stop_trial - 1);
            repeat (dut.SETTLE_CYCLES + dut.WINDOW_CYCLES / 2) @(negedge clk_ref);
            tank_on = 1'b0;
            stopped = $realtime;
            limit = dut.WINDOW_CYCLES + dut.TIMEOUT_CYCLES + 4;
        end
        wait_idle(CYCLE_LIMIT, cycles);
        check(cycles <= limit && busy === 1'b0 && hold === 1'b0 && pre_en === 1'b0
              && error === 1'b1 && done === 1'b0 && code === previous,
              $sformatf({"%s: busy %b hold %b pre_en %b after %0d cycles (at most %0d), ",
                         "error %b done %b, code %0d (previous %0d)"},
                        label, busy, hold, pre_en, cycles, limit, error, done, code, previous));
        $display("%s: busy fell %.0f ns later, error %b, code %0d (previous %0d)",
                 label, $realtime - stopped, error, code, previous);
        if (busy !== 1'b0)
            reset_logic();

        tank_on = 1'b1;
        repeat (4) @(negedge clk_ref);
        calibrate_and_judge(0, channel_b, 0);
    endtask

    initial begin
        logic [7:0] codes;
        int channel_a, channel_b, reference_cycles, first_ok, cycles, last_failures;
        logic [2:0] reference_code, previous;
        bit ok;

        load_tables();
        $display("afc bench: %0d tables, SETTLE_CYCLES %0d, WINDOW_CYCLES %0d, TIMEOUT_CYCLES %0d, OFFSET %0d",
                 TABLES, dut.SETTLE_CYCLES, dut.WINDOW_CYCLES, dut.TIMEOUT_CYCLES, dut.OFFSET);

        // reset
        #5 rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_ref);

        // manual mode
        last_failures = failures;
        for (int value = 0; value < 8; value++) begin
            code_in = 3'(value);
            @(negedge clk_ref);
            check(code === 3'(value), $sformatf("manual: code %0d with code_in %0d", code, value));
        end
        code_in = 3'd5;
        begin_calibration();
        ok = 1'b1;
        repeat (100) begin
            @(negedge clk_ref);
            if (busy !== 1'b0 || pre_en !== 1'b0 || hold !== 1'b0 || done !== 1'b0
                || error !== 1'b0 || code !== 3'd5)
                ok = 1'b0;
        end
        check(ok, "manual: a start with auto low was not ignored");
        $display("manual mode: code_in at all 8 values and a start with auto low, %0d failed",
                 failures - last_failures);

        // every table and channel
        auto = 1'b1;
        repeat (2) @(negedge clk_ref);
        for (int index = 0; index < TABLES; index++) begin
            last_failures = failures;
            table_top = 1.0e9;
            table_bottom = 1.0e9;
            table_low_code = 8;
            table_high_code = -1;
            for (int ch = 0; ch < CHANNELS; ch++)
                calibrate_and_judge(index, ch, 0);
            $display({"%s: %0d channels, codes %0d to %0d, least margin %.1f MHz to 0.2 V ",
                      "and %.1f MHz to 1.5 V, %0d failed checks"},
                     table_name[index], CHANNELS, table_low_code, table_high_code, table_top,
                     table_bottom, failures - last_failures);
        end

        // two channels of the first table whose codes are decided without a tie
        channel_a = -1;
        channel_b = -1;
        for (int ch = 0; ch < CHANNELS; ch++) begin
            codes = possible_codes(0, ch, dut.OFFSET);
            if ($countones(codes) == 1) begin
                if (channel_a < 0)
                    channel_a = ch;
                else if (channel_b < 0 && codes != possible_codes(0, channel_a, dut.OFFSET))
                    channel_b = ch;
            end
        end
        check(channel_a >= 0 && channel_b >= 0,
              $sformatf("special cases: no two channels of %s with distinct untied codes",
                        table_name[0]));
        if (channel_a < 0)
            channel_a = 0;
        if (channel_b < 0)
            channel_b = CHANNELS - 1;

        // start while busy
        last_failures = failures;
        calibrate_and_judge(0, channel_a, 0);
        reference_code = final_code;
        reference_cycles = end_cycle;
        calibrate_and_judge(0, channel_a, 100);
        check(final_code === reference_code && end_cycle >= reference_cycles - 2
              && end_cycle <= reference_cycles + 2,
              $sformatf("start while busy: code %0d after %0d cycles, without it %0d after %0d",
                        final_code, end_cycle, reference_code, reference_cycles));
        $display("start while busy: code %0d after %0d cycles (%0d without), %0d failed",
                 final_code, end_cycle, reference_cycles, failures - last_failures);

        // auto falling mid-calibration
        last_failures = failures;
        calibrate_and_judge(0, channel_a, 0);
        previous = code;
        code_in = ~previous;
        channel = 6'(channel_b);
        begin_calibration();
        wait_trials(1);
        repeat (dut.SETTLE_CYCLES + 4) @(negedge clk_ref);
        ok = busy === 1'b1;
        auto = 1'b0;
        repeat (2) @(negedge clk_ref);
        check(ok && busy === 1'b0 && hold === 1'b0 && pre_en === 1'b0 && error === 1'b1
              && done === 1'b0 && code === ~previous,
              $sformatf({"auto falling: running before %0d, then busy %b hold %b pre_en %b ",
                         "error %b done %b code %0d (code_in %0d)"},
                        ok, busy, hold, pre_en, error, done, code, code_in));
        ok = 1'b1;
        for (int value = 0; value < 8; value++) begin
            code_in = 3'(value);
            @(negedge clk_ref);
            if (code !== 3'(value) || busy !== 1'b0)
                ok = 1'b0;
        end
        check(ok, "auto falling: code does not follow code_in while auto is low");
        auto = 1'b1;
        @(negedge clk_ref);
        check(code === previous && busy === 1'b0,
              $sformatf("auto falling: code %0d when auto rose again, previous result %0d",
                        code, previous));
        calibrate_and_judge(0, channel_b, 0);
        $display("auto falling mid-calibration: previous code %0d, %0d failed",
                 previous, failures - last_failures);

        // fdiv stopping
        last_failures = failures;
        fdiv_stop_case(channel_a, channel_b, 1, "fdiv stopped in the first window");
        fdiv_stop_case(channel_a, channel_b, 3, "fdiv stopped in the last window");
        fdiv_stop_case(channel_a, channel_b, 0, "start with fdiv still");
        $display("fdiv stopping: 3 cases with recalibration, %0d failed",
                 failures - last_failures);

        // margins and the offsets that keep them
        $display("least margin at vtune 0.2 V: %.1f MHz (%s)", least_top, least_top_where);
        $display("least margin at vtune 1.5 V: %.1f MHz (%s)", least_bottom, least_bottom_where);
        $display("longest calibration: %.3f us (%s)", longest_us, longest_where);
        $display("trials within one count of the target, either decision accepted: %0d",
                 tied_trials);
        first_ok = OFFSET_LOW - 1;
        ok = 1'b0;
        for (int offset = OFFSET_LOW; offset <= OFFSET_HIGH + 1; offset++) begin
            bit fits;
            fits = offset <= OFFSET_HIGH;
            for (int index = 0; index < TABLES && fits; index++)
                for (int ch = 0; ch < CHANNELS && fits; ch++)
                    fits = keeps_margin(index, ch, possible_codes(index, ch, offset));
            if (fits && first_ok < OFFSET_LOW)
                first_ok = offset;
            if (!fits && first_ok >= OFFSET_LOW) begin
                $display("OFFSET keeping 40 MHz in every table: %0d to %0d quarter counts (searched %0d to %0d, RTL %0d)",
                         first_ok, offset - 1, OFFSET_LOW, OFFSET_HIGH, dut.OFFSET);
                first_ok = OFFSET_LOW - 1;
                ok = 1'b1;
            end
        end
        if (!ok)
            $display("OFFSET keeping 40 MHz in every table: none from %0d to %0d quarter counts",
                     OFFSET_LOW, OFFSET_HIGH);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
