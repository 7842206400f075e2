`timescale 1ns/1ps

// Self-checking calibration bench: cal_fsm against a model of the ring, the
// detector pair and the comparator, with the expected trim and flags worked out
// here from the calibration rule as the datasheet states it.
module tb_calibration;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_start = 1'b0;
    logic tx_en = 1'b0;
    logic cmp_out = 1'b0;
    wire [2:0] trim;
    wire bias_en, cmp_clk, tone_chk, az_live, cal_done, cal_err;

    cal_fsm dut (.*);

    always #50 clk = ~clk;

    localparam logic [2:0] RESET_CODE = 3'd4;
    localparam real PI = 3.14159265358979;

    // kinds of case
    localparam int MODEL = 0;
    localparam int NO_TONE = 1;
    localparam int PATTERN = 2;
    localparam int ABORT = 3;
    localparam int RESTART = 4;
    localparam int RESET = 5;
    localparam int REFUSAL = 6;
    string kind_name [7] = '{"model", "no tone", "pattern", "abort", "restart", "reset", "refusal"};

    // random numbers
    // xorshift32 with a fixed seed, so every run draws the same cases
    logic [31:0] random_state = 32'h2024_0a5b;

    function automatic logic [31:0] next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * (real'(next_random()) / 4294967296.0);
    endfunction

    function automatic int pick(input int low, input int high);
        return low + int'(next_random() % (high - low + 1));
    endfunction

    function automatic real gauss();
        real u1 = uniform(1.0e-9, 1.0);
        real u2 = uniform(0.0, 1.0);
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // analog model
    // Receive-mode leakage from the ring's cancellation (Chen et al., Section III,
    // equation 6): the quarter-wave and three-quarter-wave paths cancel except for
    // their magnitude error alpha and the phase that a detuned tank adds. A code
    // off the peak detunes every ring node by a trim step of susceptance (1.6 times
    // the first cut's 1.74 mS), and a shunt susceptance B across a 50-ohm line
    // turns the phase by atan(B Z0 / 2).
    localparam real STEP_SIEMENS = 1.6 * 1.74e-3;
    localparam real Z0_OHM = 50.0;
    // Detector outputs follow the tone power: the reference detector gives
    // REF_MV at a 0 dBm tone, the sense one the same at the trip.
    localparam real REF_MV = 20.0;
    // offset toward fail switched in for the tone check alone
    localparam real CHECK_MV = 4.0;

    real peak;          // code of least leakage
    real alpha;         // path magnitude error, sets the floor
    real trip_db;       // TX-to-RX rejection where a code starts to fail
    real tone_dbm;
    bit  tone_on;
    real offset_mv;     // comparator offset left after auto-zero
    real code_noise_mv [8];
    real check_noise_mv;
    real pair_noise_mv;
    real flush_level;

    function automatic real leakage(input real code);
        real theta = $atan((code - peak) * STEP_SIEMENS * Z0_OHM / 2.0);
        return $sqrt(1.0 + (1.0 - alpha) ** 2 - 2.0 * (1.0 - alpha) * $cos(theta));
    endfunction

    function automatic real reference_mv();
        return tone_on ? REF_MV * $pow(10.0, tone_dbm / 10.0) : 0.0;
    endfunction

    function automatic real sense_mv(input int code);
        real ratio = leakage(real'(code)) / $pow(10.0, -trip_db / 20.0);
        return reference_mv() * ratio * ratio;
    endfunction

    // decisions, 1 for fail
    function automatic bit code_fails(input int code);
        return sense_mv(code) - reference_mv() + offset_mv + code_noise_mv[code] > 0.0;
    endfunction

    function automatic bit check_fails();
        return CHECK_MV - reference_mv() + offset_mv + check_noise_mv > 0.0;
    endfunction

    // The auto-zero with the taps live stores the lower code's difference, so the
    // next decision compares the two codes' sense levels directly.
    function automatic bit upper_fails(input int lower);
        return sense_mv(lower + 1) - sense_mv(lower) + offset_mv + pair_noise_mv > 0.0;
    endfunction

    // comparator
    // A firing decides a few ns after cmp_clk rises and the SR latch holds it to the
    // next one. The first firing after bias_en rises is the flush, whose output is
    // not to be read. A firing needs two cycles of settled code and taps before it.
    real decide_ns = 3.0;
    realtime trim_changed = 0;
    realtime tone_chk_rose = 0;
    realtime az_live_rose = 0;
    bit flushed = 1'b0;
    bit stored = 1'b0;
    int stored_code;
    int fires;
    int sweep_fires;
    int pair_fires;
    int timing_errors;
    int order_errors;
    int trim_changes;

    always @(trim) begin
        trim_changed = $realtime;
        trim_changes++;
    end
    always @(posedge tone_chk) tone_chk_rose = $realtime;
    always @(posedge az_live) az_live_rose = $realtime;
    always @(posedge bias_en) begin
        flushed = 1'b0;
        stored = 1'b0;
    end

    always @(posedge cmp_clk) begin
        bit decision;
        fires++;
        if (!bias_en)
            timing_errors++;
        if (!flushed) begin
            flushed = 1'b1;
            decision = flush_level > 0.5;
        end else if (tone_chk) begin
            if ($realtime - tone_chk_rose < 190.0)
                timing_errors++;
            decision = check_fails();
        end else if (az_live) begin
            if ($realtime - az_live_rose < 190.0 || $realtime - trim_changed < 190.0)
                timing_errors++;
            stored = 1'b1;
            stored_code = trim;
            decision = flush_level > 0.5;
        end else if (stored) begin
            stored = 1'b0;
            pair_fires++;
            if ($realtime - trim_changed < 190.0 || int'(trim) != stored_code + 1)
                timing_errors++;
            decision = upper_fails(stored_code);
        end else begin
            if ($realtime - trim_changed < 190.0)
                timing_errors++;
            if (int'(trim) != sweep_fires)
                order_errors++;
            sweep_fires++;
            decision = code_fails(trim);
        end
        #(decide_ns) cmp_out = decision;
    end

    // The live auto-zero must end before the upper code is applied. An abort or a
    // reset drops cmp_clk, az_live and bias_en together, which is no error.
    always @(negedge cmp_clk) begin
        #1;
        if (stored && bias_en && (!az_live || int'(trim) != stored_code))
            timing_errors++;
    end

    // reference
    // The rule as stated: the centre of the longest run of passing codes, the
    // lowest run on a tie, and for an even run the one of its two middle codes that
    // leaks less by the direct comparison. A failed tone check, all-pass and
    // no-pass end in cal_err with the previous code kept.
    bit [7:0] expected_pass;
    bit expected_check_fail;
    bit expected_even;
    int expected_lower;
    bit expected_done;
    int expected_trim;
    int expected_cycles;
    int expected_fires;
    int kept_code = RESET_CODE;

    // Calibration lengths in clock cycles from bias_en rising, as the datasheet
    // gives them: 1.4 us to a failed tone check, 4.1 us for an odd run, all-pass
    // or no-pass, 5.0 us with the pair comparison.
    localparam int CHECK_CYCLES = 14;
    localparam int SWEEP_CYCLES = 41;
    localparam int PAIR_CYCLES = 50;

    // what the expected outcomes covered
    localparam int COVERED = 10;
    int covered [COVERED];
    string covered_name [COVERED] = '{"tone check fails", "all-pass", "no-pass", "odd run", "even run",
                                      "run from code 0", "run to code 7", "tie between runs",
                                      "several runs", "pair of equal leakage"};

    task automatic note_coverage(input int run_start, input int run_length);
        int runs = 0;
        int longest = 0;
        for (int code = 0; code < 8; code++)
            if (expected_pass[code] && (code == 0 || !expected_pass[code - 1]))
                runs++;
        for (int start = 0; start < 8; start++)
            if (expected_pass[start] && (start == 0 || !expected_pass[start - 1])) begin
                int length = 0;
                while (start + length < 8 && expected_pass[start + length])
                    length++;
                if (length == run_length)
                    longest++;
            end
        if (expected_check_fail) covered[0]++;
        else if (expected_pass == 8'hff) covered[1]++;
        else if (expected_pass == 8'h00) covered[2]++;
        else begin
            if (run_length % 2 == 1) covered[3]++;
            else covered[4]++;
            if (run_start == 0) covered[5]++;
            if (run_start + run_length == 8) covered[6]++;
            if (longest > 1) covered[7]++;
            if (runs > 1) covered[8]++;
            if (run_length % 2 == 0 && sense_mv(expected_lower) == sense_mv(expected_lower + 1)) covered[9]++;
        end
    endtask

    task automatic work_out_expected();
        int run_start = -1;
        int run_length = 0;
        work_out_rule(run_start, run_length);
        note_coverage(run_start, run_length);
    endtask

    task automatic work_out_rule(inout int run_start, inout int run_length);
        expected_check_fail = check_fails();
        for (int code = 0; code < 8; code++)
            expected_pass[code] = !code_fails(code);
        expected_even = 1'b0;
        if (expected_check_fail) begin
            expected_done = 1'b0;
            expected_trim = kept_code;
            expected_cycles = CHECK_CYCLES;
            expected_fires = 2;
            return;
        end
        expected_fires = 10;
        expected_cycles = SWEEP_CYCLES;
        // longest first, then lowest start
        for (int length = 8; length >= 1 && run_start < 0; length--)
            for (int start = 0; start + length <= 8 && run_start < 0; start++) begin
                bit whole = 1'b1;
                for (int code = start; code < start + length; code++)
                    whole &= expected_pass[code];
                if (whole) begin
                    run_start = start;
                    run_length = length;
                end
            end
        if (run_start < 0 || run_length == 8) begin
            expected_done = 1'b0;
            expected_trim = kept_code;
            return;
        end
        expected_done = 1'b1;
        if (run_length % 2 == 1) begin
            expected_trim = run_start + run_length / 2;
        end else begin
            expected_even = 1'b1;
            expected_lower = run_start + run_length / 2 - 1;
            expected_trim = upper_fails(expected_lower) ? expected_lower : expected_lower + 1;
            expected_cycles = PAIR_CYCLES;
            expected_fires = 12;
        end
    endtask

    // results
    int failures = 0;
    int cases = 0;
    int kind_count [7];
    int case_kind;
    int case_number;
    string case_text;

    task automatic fail(input string what);
        failures++;
        $display("FAIL case %0d (%s): %s; %s", case_number, kind_name[case_kind], what, case_text);
        $display("     expected trim %0d %s, got trim %0d done %b err %b; previous code %0d, pass %b, check %s",
                 expected_trim, expected_done ? "cal_done" : "cal_err", trim, cal_done, cal_err,
                 kept_code, expected_pass, expected_check_fail ? "fails" : "passes");
    endtask

    function automatic bit outputs_known();
        return (^{trim, bias_en, cmp_clk, tone_chk, az_live, cal_done, cal_err}) !== 1'bx;
    endfunction

    // stimulus
    task automatic draw_model();
        real mim = uniform(-1.0, 1.0);
        real devices = uniform(-1.0, 1.0);
        real temperature = uniform(-1.0, 1.0);
        real noise_sigma = uniform(0.0, 0.6);
        // The plan's table of what moves the best code gives 2.5 first-cut codes
        // each way for MIM, 0.5 for devices and 0.25 for temperature; the revised
        // step is 1.6 times as large. One case in six puts the peak anywhere from
        // beyond code 0 to beyond code 7 to reach the ends of the range.
        if (pick(0, 5) == 0)
            peak = uniform(-1.5, 8.5);
        else
            peak = 3.2 + (2.5 * mim + 0.5 * devices + 0.25 * temperature) / 1.6;
        // floor at a peak rejection of 26.4 to 28.6 dB
        alpha = uniform(0.037, 0.048);
        trip_db = uniform(20.0, 25.5);
        tone_dbm = uniform(-3.0, 0.0);
        tone_on = 1'b1;
        offset_mv = 0.3 * gauss();
        for (int code = 0; code < 8; code++)
            code_noise_mv[code] = noise_sigma * gauss();
        check_noise_mv = noise_sigma * gauss();
        pair_noise_mv = noise_sigma * gauss();
        // an exact tie in the pair comparison now and then
        if (pick(0, 15) == 0) begin
            peak = $floor(uniform(0.0, 7.0)) + 0.5;
            pair_noise_mv = 0.0;
        end
    endtask

    task automatic draw_no_tone();
        draw_model();
        tone_on = 1'b0;
        // Large offsets now and then pass the check, and the sweep then gives all-pass
        // or no-pass.
        offset_mv = (pick(0, 3) == 0 ? 6.0 : 0.3) * gauss();
    endtask

    // Every pass pattern and pair outcome, forced through the decision noise.
    task automatic draw_pattern(input int pattern, input bit upper_worse);
        draw_model();
        for (int code = 0; code < 8; code++)
            code_noise_mv[code] = pattern[code] ? -1.0e3 : 1.0e3;
        check_noise_mv = -1.0e3;
        pair_noise_mv = upper_worse ? 1.0e3 : -1.0e3;
    endtask

    task automatic describe();
        $sformat(case_text, "peak %.3f alpha %.4f trip %.2f dB tone %s%.2f dBm offset %.3f mV",
                 peak, alpha, trip_db, tone_on ? "" : "off, ", tone_dbm, offset_mv);
    endtask

    // one calibration
    // cal_start rises at a falling clock edge and is held for a few cycles. The
    // case kinds that disturb the calibration act a chosen number of rising edges
    // after the one that first samples cal_start.
    task automatic run_case(input int kind, input int act_cycle);
        int cycles = 0;
        int start_cycles;
        bit saw_bias = 1'b0;
        bit expect_err;
        int hold = pick(1, 4);
        int tx_edge;

        // A reset must find cal_start low, or its release would start a calibration.
        if (kind == RESET && act_cycle <= hold)
            act_cycle = hold + 1;
        tx_edge = act_cycle < 1 ? 1 : act_cycle;
        case_kind = kind;
        describe();
        work_out_expected();
        decide_ns = uniform(1.0, 40.0);
        flush_level = uniform(0.0, 1.0);
        fires = 0;
        sweep_fires = 0;
        pair_fires = 0;
        timing_errors = 0;
        order_errors = 0;
        trim_changes = 0;

        if (kind == REFUSAL) begin
            @(negedge clk) tx_en = 1'b1;
            repeat (pick(2, 5)) @(negedge clk);
        end

        @(negedge clk);
        cal_start = 1'b1;
        fork
            begin
                // cal_start, and a second rising edge for a restart
                repeat (hold) @(negedge clk);
                cal_start = 1'b0;
                if (kind == RESTART) begin
                    repeat (act_cycle - hold) @(negedge clk);
                    cal_start = 1'b1;
                    repeat (pick(1, 3)) @(negedge clk);
                    cal_start = 1'b0;
                end
            end
            begin
                // tx_en or reset at the chosen edge
                if (kind == ABORT) begin
                    repeat (act_cycle) @(posedge clk);
                    @(negedge clk);
                    tx_en = 1'b1;
                end else if (kind == RESET) begin
                    repeat (act_cycle) @(posedge clk);
                    #(uniform(1.0, 99.0));
                    rst_n = 1'b0;
                    #1;
                    if (trim !== RESET_CODE || bias_en !== 1'b0 || cmp_clk !== 1'b0 || tone_chk !== 1'b0
                        || az_live !== 1'b0 || cal_done !== 1'b0 || cal_err !== 1'b0)
                        fail("outputs not at their reset values while rst_n is low");
                    repeat (pick(1, 3)) @(posedge clk);
                    @(negedge clk);
                    rst_n = 1'b1;
                end
            end
            begin
                // wait for the calibration to end
                while (cycles < 80 && !(saw_bias && !bias_en) && !(cycles > 12 && !saw_bias)) begin
                    @(posedge clk);
                    #1;
                    cycles++;
                    if (bias_en === 1'b1 && !saw_bias) begin
                        saw_bias = 1'b1;
                        start_cycles = cycles;
                        if (cal_done !== 1'b0 || cal_err !== 1'b0)
                            fail("flags not cleared when the calibration starts");
                    end
                end
            end
        join
        repeat (6) @(negedge clk);

        // outcome
        // tx_en acts on the second rising edge after the one that samples it, and
        // bias_en rises on the second edge after cal_start is sampled, so tx_en
        // sampled at edge q ends the calibration when q is at most its length.
        case (kind)
            ABORT: expect_err = tx_edge <= expected_cycles;
            RESET: expect_err = 1'b0;
            REFUSAL: expect_err = 1'b1;
            default: expect_err = 1'b0;
        endcase

        if (cycles >= 80)
            fail("time-out: bias_en still high after 80 cycles");
        if (!outputs_known())
            fail("unknown output after the calibration");
        if (timing_errors != 0)
            fail($sformatf("%0d firings without settled code, taps or bias", timing_errors));

        if (kind == RESET) begin
            kept_code = RESET_CODE;
            if (trim !== RESET_CODE || cal_done !== 1'b0 || cal_err !== 1'b0 || bias_en !== 1'b0)
                fail("not idle at the reset code after a reset");
        end else if (kind == REFUSAL) begin
            if (cal_err !== 1'b1 || cal_done !== 1'b0 || trim !== 3'(kept_code))
                fail("refusal did not end in cal_err with the code kept");
            if (saw_bias || fires != 0 || trim_changes != 0)
                fail("refused calibration turned on the bias, fired or moved the trim");
        end else if (expect_err) begin
            if (cal_err !== 1'b1 || cal_done !== 1'b0 || trim !== 3'(kept_code))
                fail($sformatf("tx_en sampled at edge %0d did not end in cal_err with the code kept", tx_edge));
        end else begin
            if (cal_done !== expected_done || cal_err !== !expected_done || trim !== 3'(expected_trim))
                fail("wrong outcome");
            if (saw_bias && cycles - start_cycles != expected_cycles)
                fail($sformatf("bias_en high for %0d cycles, expected %0d", cycles - start_cycles,
                               expected_cycles));
            if (fires != expected_fires || order_errors != 0 || pair_fires != 32'(expected_even))
                fail($sformatf("%0d firings (%0d expected), %0d out of order, %0d pair decisions",
                               fires, expected_fires, order_errors, pair_fires));
            if (expected_check_fail && trim_changes != 0)
                fail("trim moved during a calibration that failed its tone check");
            kept_code = expected_done ? expected_trim : kept_code;
        end

        // idle afterwards, with the trim held
        tx_en = 1'b0;
        trim_changes = 0;
        fires = 0;
        repeat (pick(4, 10)) @(negedge clk);
        if (bias_en !== 1'b0 || fires != 0 || trim_changes != 0 || trim !== 3'(kept_code))
            fail("not idle with the kept code after the calibration");
        cases++;
        kind_count[kind]++;
    endtask

    // cases
    int planned;
    int model_cases = 3000;
    int no_tone_cases = 300;
    int abort_cases = 700;
    int restart_cases = 300;
    int reset_cases = 300;
    int refusal_cases = 100;

    initial begin
        planned = model_cases + no_tone_cases + 512 + abort_cases + restart_cases + reset_cases
                  + refusal_cases;
        $display("seed %h, %0d cases planned", random_state, planned);

        // power-up reset with every input driven
        #130;
        if (!outputs_known() || trim !== RESET_CODE)
            begin
                case_number = 0;
                fail("outputs after the power-up reset");
            end
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(negedge clk);

        case_number = 0;
        for (int index = 0; index < model_cases; index++) begin
            case_number++;
            draw_model();
            run_case(MODEL, 0);
        end
        for (int index = 0; index < no_tone_cases; index++) begin
            case_number++;
            draw_no_tone();
            run_case(NO_TONE, 0);
        end
        for (int pattern = 0; pattern < 256; pattern++)
            for (int upper_worse = 0; upper_worse < 2; upper_worse++) begin
                case_number++;
                draw_pattern(pattern, upper_worse[0]);
                run_case(PATTERN, 0);
            end
        for (int index = 0; index < abort_cases; index++) begin
            case_number++;
            if (index % 3 == 0) draw_no_tone(); else draw_model();
            // from before the start to past the end, every state on the way
            run_case(ABORT, pick(0, 53));
        end
        for (int index = 0; index < restart_cases; index++) begin
            case_number++;
            draw_model();
            run_case(RESTART, pick(5, 39));
        end
        for (int index = 0; index < reset_cases; index++) begin
            case_number++;
            draw_model();
            run_case(RESET, pick(0, 52));
        end
        for (int index = 0; index < refusal_cases; index++) begin
            case_number++;
            draw_model();
            run_case(REFUSAL, 0);
        end

        if (cases != planned) begin
            failures++;
            $display("FAIL ran %0d of %0d cases", cases, planned);
        end
        for (int kind = 0; kind < 7; kind++)
            $display("%0d %s cases", kind_count[kind], kind_name[kind]);
        for (int index = 0; index < COVERED; index++)
            $display("%0d cases with %s expected", covered[index], covered_name[index]);
        $display("cases %0d", cases);
        $display("failures %0d", failures);
        $finish;
    end

    // A run that hangs counts as a failure, by clock cycles.
    initial begin
        repeat (900_000) @(posedge clk);
        $display("FAIL time-out after 900000 cycles, %0d of %0d cases run", cases, planned);
        $display("cases %0d", cases);
        $display("failures %0d", failures + 1);
        $fatal(1);
    end

endmodule
