`timescale 1ns/1ps

// Self-checking calibration bench: cal_fsm against a model of the ring, the
// detector pair and the comparator that answers every firing with its own noise,
// with the expected firings, trim and flags worked out here from the counted
// decisions and the calibration rule as the datasheet states them. Its yield
// mode runs seeded calibrations on each corner's ring from the S-parameter table.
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
    localparam int YIELD = 7;
    string kind_name [8] = '{"model", "no tone", "pattern", "abort", "restart", "reset", "refusal", "yield"};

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

    // Box-Muller, both values of each draw used in turn
    bit gauss_held = 1'b0;
    real gauss_next;

    function automatic real gauss();
        real u1;
        real u2;
        real radius;
        if (gauss_held) begin
            gauss_held = 1'b0;
            return gauss_next;
        end
        u1 = uniform(1.0e-9, 1.0);
        u2 = uniform(0.0, 1.0);
        radius = $sqrt(-2.0 * $ln(u1));
        gauss_next = radius * $sin(2.0 * PI * u2);
        gauss_held = 1'b1;
        return radius * $cos(2.0 * PI * u2);
    endfunction

    // counted decisions, as built
    int code_lead;
    int code_cap;
    int check_lead;
    int check_cap;
    localparam int MAX_FIRES = 32;

    // yield inputs
    // Each corner takes its own figures of the calibration analog from the noise
    // table (arbmeas/noise_table.py): the single-firing trip error at -3 dBm from
    // the noise estimate, the offset sigma after the storage as a voltage on the
    // latch inputs over the corner's own slope, and the tone check's step against
    // the reference swing at -3 dBm. +trip_error_db, +offset_db and +check_ratio
    // replace them at every corner.
    localparam real TRIP_DB = 24.08;
    localparam real LIMIT_DB = 20.0;
    localparam real YIELD_TONE_DBM = -3.0;
    real trip_error_db;
    real offset_db;
    real check_ratio;
    int yield_cases = 10_000;
    localparam int MAX_CORNERS = 32;
    string corner_name [MAX_CORNERS];
    real corner_ratio_db [8 * MAX_CORNERS];       // corner, then code
    real corner_isolation_db [8 * MAX_CORNERS];
    real corner_trip_error_db [MAX_CORNERS];
    real corner_offset_db [MAX_CORNERS];
    real corner_check_ratio [MAX_CORNERS];
    bit  corner_noise_read [MAX_CORNERS];
    int corners = 0;

    // analog model
    // Receive-mode leakage from the ring's cancellation (Chen et al., Section III,
    // equation 6): the quarter-wave and three-quarter-wave paths cancel except for
    // their magnitude error alpha and the phase that a detuned tank adds. A code
    // off the peak detunes every ring node by a trim step of susceptance (1.6 times
    // the first cut's 1.74 mS), and a shunt susceptance B across a 50-ohm line
    // turns the phase by atan(B Z0 / 2). The yield mode takes each code's ratio
    // from the table instead.
    localparam real STEP_SIEMENS = 1.6 * 1.74e-3;
    localparam real Z0_OHM = 50.0;
    // Detector outputs follow the tone power: the reference detector gives
    // REF_MV at a 0 dBm tone, the sense one the same at the trip.
    localparam real REF_MV = 20.0;
    // offset toward fail switched in for the tone check alone
    localparam real CHECK_MV = 4.0;

    bit  from_table;
    int  corner;
    real peak;          // code of least leakage
    real alpha;         // path magnitude error, sets the floor
    real trip_db;       // TX-to-RX rejection where a code starts to fail
    real tone_dbm;
    bit  tone_on;
    real reference_at_trip_mv;
    real check_mv;
    real offset_mv;     // comparator offset left after auto-zero
    real code_noise_mv [8 * MAX_FIRES];   // code, then firing
    real check_noise_mv [MAX_FIRES];
    real pair_noise_mv [MAX_FIRES];
    real flush_level;

    function automatic real leakage(input real code);
        real theta = $atan((code - peak) * STEP_SIEMENS * Z0_OHM / 2.0);
        return $sqrt(1.0 + (1.0 - alpha) ** 2 - 2.0 * (1.0 - alpha) * $cos(theta));
    endfunction

    function automatic real reference_mv();
        return tone_on ? reference_at_trip_mv * $pow(10.0, tone_dbm / 10.0) : 0.0;
    endfunction

    function automatic real sense_mv(input int code);
        real ratio;
        if (from_table)
            return reference_mv() * $pow(10.0, (trip_db - corner_ratio_db[8 * corner + code]) / 10.0);
        ratio = leakage(real'(code)) / $pow(10.0, -trip_db / 20.0);
        return reference_mv() * ratio * ratio;
    endfunction

    // detector levels of the case, worked out once
    real sense_level [8];
    real reference_level;

    task automatic set_levels();
        reference_level = reference_mv();
        for (int code = 0; code < 8; code++)
            sense_level[code] = sense_mv(code);
    endtask

    // one firing's decision, 1 for fail
    function automatic bit code_fails(input int code, input int firing);
        return sense_level[code] - reference_level + offset_mv + code_noise_mv[code * MAX_FIRES + firing] > 0.0;
    endfunction

    function automatic bit check_fails(input int firing);
        return check_mv - reference_level + offset_mv + check_noise_mv[firing] > 0.0;
    endfunction

    // The auto-zero with the taps live stores the lower code's difference, so the
    // next decision compares the two codes' sense levels directly.
    function automatic bit upper_fails(input int lower, input int firing);
        return sense_level[lower + 1] - sense_level[lower] + offset_mv + pair_noise_mv[firing] > 0.0;
    endfunction

    // comparator
    // A firing decides a few ns after cmp_clk rises and the SR latch holds it to the
    // next one. The first firing after bias_en rises is the flush, whose output is
    // not to be read. A firing needs two cycles of settled code and taps before it,
    // and two cycles with cmp_clk low.
    real decide_ns = 3.0;
    realtime trim_changed = 0;
    realtime tone_chk_rose = 0;
    realtime tone_chk_fell = 0;
    realtime az_live_rose = 0;
    realtime cmp_clk_fell = 0;
    bit flushed = 1'b0;
    bit stored = 1'b0;
    int stored_code;
    int fires;
    int check_fires;
    int code_fires [8];
    int last_code;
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

    // The step leaves latp only under an auto-zero that lasts a cycle longer, so
    // the auto-zero ahead of code 0 holds none of it.
    always @(negedge tone_chk) begin
        tone_chk_fell = $realtime;
        if (bias_en && !cmp_clk)
            timing_errors++;
    end

    always @(posedge cmp_clk) begin
        bit decision;
        fires++;
        if (!bias_en)
            timing_errors++;
        if (flushed && $realtime - cmp_clk_fell < 190.0)
            timing_errors++;
        if (!flushed) begin
            flushed = 1'b1;
            decision = flush_level > 0.5;
        end else if (tone_chk) begin
            if ($realtime - tone_chk_rose < 190.0)
                timing_errors++;
            decision = check_fails(check_fires < MAX_FIRES ? check_fires : MAX_FIRES - 1);
            check_fires++;
        end else if (az_live) begin
            if ($realtime - az_live_rose < 190.0 || $realtime - trim_changed < 190.0)
                timing_errors++;
            stored = 1'b1;
            stored_code = trim;
            decision = flush_level > 0.5;
        end else if (stored) begin
            stored = 1'b0;
            if ($realtime - trim_changed < 190.0 || int'(trim) != stored_code + 1)
                timing_errors++;
            decision = upper_fails(stored_code, pair_fires < MAX_FIRES ? pair_fires : MAX_FIRES - 1);
            pair_fires++;
        end else begin
            if ($realtime - trim_changed < 190.0)
                timing_errors++;
            if (int'(trim) < last_code || int'(trim) > last_code + 1 || (sweep_fires == 0 && trim != 0))
                order_errors++;
            last_code = trim;
            sweep_fires++;
            decision = code_fails(trim, code_fires[trim] < MAX_FIRES ? code_fires[trim] : MAX_FIRES - 1);
            code_fires[trim]++;
        end
        #(decide_ns) cmp_out = decision;
    end

    // The live auto-zero must end before the upper code is applied, and the auto-zero
    // after the check must end a cycle after tone_chk falls. An abort or a reset
    // drops cmp_clk, tone_chk, az_live and bias_en together, which is no error.
    always @(negedge cmp_clk) begin
        cmp_clk_fell = $realtime;
        #1;
        if (stored && bias_en && (!az_live || int'(trim) != stored_code))
            timing_errors++;
        if (bias_en && !tone_chk && $realtime - tone_chk_fell < 99.0)
            timing_errors++;
    end

    // reference
    // A counted decision ends when one side leads by the lead or at the cap, and a
    // cap without a passing lead is a fail. A firing that can end its decision lets
    // cal_fsm apply the next setting early. When it does not end the decision, the
    // setting is taken back, which costs two cycles in the check and the sweep (none
    // at code 7) and one in the pair comparison.
    typedef struct packed {
        logic fails;
        logic [7:0] fires;
        logic [7:0] taken_back;
    } vote_t;

    function automatic vote_t count_votes(input bit [MAX_FIRES-1:0] outcomes, input int lead_limit, input int cap);
        vote_t vote;
        int lead;
        bit may_end;
        bit ended;
        lead = 0;
        ended = 1'b0;
        vote.fails = 1'b1;
        vote.fires = 0;
        vote.taken_back = 0;
        for (int firing = 0; firing < cap && !ended; firing++) begin
            may_end = firing + 1 == cap || (lead < 0 ? -lead : lead) + 1 >= lead_limit;
            lead = lead + (outcomes[firing] ? 1 : -1);
            vote.fires = vote.fires + 1;
            if (lead <= -lead_limit) begin
                vote.fails = 1'b0;
                ended = 1'b1;
            end else if (lead >= lead_limit || firing + 1 == cap) begin
                ended = 1'b1;
            end else if (may_end) begin
                vote.taken_back = vote.taken_back + 1;
            end
        end
        return vote;
    endfunction

    bit [7:0] expected_pass;
    bit expected_check_fail;
    bit expected_even;
    int expected_lower;
    bit expected_done;
    int expected_trim;
    int expected_cycles;
    int expected_check_fires;
    int expected_code_fires [8];
    int expected_pair_fires;
    int kept_code = RESET_CODE;

    // what the expected outcomes covered
    localparam int COVERED = 14;
    int covered [COVERED];
    string covered_name [COVERED] = '{"tone check fails", "all-pass", "no-pass", "odd run", "even run",
                                      "run from code 0", "run to code 7", "tie between runs",
                                      "several runs", "pair of equal leakage", "sweep stopped early",
                                      "code decided at the cap", "code decided after a contest",
                                      "tone check decided at the cap"};
    int longest_cycles = 0;

    task automatic note_coverage(input int run_start, input int run_length, input bit early,
                                 input bit capped, input bit contested, input bit check_capped);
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
        if (check_capped) covered[13]++;
        if (expected_check_fail) covered[0]++;
        else begin
            if (early) covered[10]++;
            if (capped) covered[11]++;
            if (contested) covered[12]++;
            if (expected_pass == 8'hff) covered[1]++;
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
        end
    endtask

    // The rule as stated: the centre of the longest run of passing codes, the
    // lowest run on a tie, and for an even run the one of its two middle codes that
    // leaks less by the direct comparison. A failed tone check, all-pass and
    // no-pass end in cal_err with the previous code kept. Every code is decided
    // here, and cal_fsm must reach the same result with the codes that it fires.
    task automatic work_out_expected();
        bit [MAX_FIRES-1:0] outcomes;
        vote_t vote;
        int run_start = -1;
        int run_length = 0;
        int best = 0;
        int current = 0;
        int fired_codes = 8;
        bit capped = 1'b0;
        bit contested = 1'b0;
        bit check_capped;
        int sweep_cycles = 0;

        outcomes = '1;
        for (int firing = 0; firing < check_cap; firing++)
            outcomes[firing] = check_fails(firing);
        vote = count_votes(outcomes, check_lead, check_cap);
        expected_check_fail = vote.fails;
        expected_check_fires = vote.fires;
        check_capped = vote.fires == check_cap;
        expected_cycles = 11 + 3 * vote.fires + 2 * vote.taken_back;
        expected_even = 1'b0;
        expected_pair_fires = 0;
        for (int code = 0; code < 8; code++)
            expected_code_fires[code] = 0;

        for (int code = 0; code < 8; code++) begin
            for (int firing = 0; firing < code_cap; firing++)
                outcomes[firing] = code_fails(code, firing);
            vote = count_votes(outcomes, code_lead, code_cap);
            expected_pass[code] = !vote.fails;
            // codes that cal_fsm fires, up to the one after which no longer run can come
            if (code < fired_codes) begin
                expected_code_fires[code] = vote.fires;
                sweep_cycles += 3 * vote.fires + (code == 7 ? 0 : 2 * vote.taken_back);
                if (vote.fires == code_cap && code_cap > code_lead) capped = 1'b1;
                if (vote.fires > code_lead) contested = 1'b1;
                current = vote.fails ? 0 : current + 1;
                if (current > best) best = current;
                if (vote.fails && 7 - code <= best && code != 7)
                    fired_codes = code + 1;
            end
        end

        if (expected_check_fail) begin
            expected_done = 1'b0;
            expected_trim = kept_code;
            for (int code = 0; code < 8; code++)
                expected_code_fires[code] = 0;
            note_coverage(run_start, run_length, 1'b0, 1'b0, 1'b0, check_capped);
            return;
        end
        expected_cycles += 2 + sweep_cycles + 1;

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
        end else begin
            expected_done = 1'b1;
            if (run_length % 2 == 1) begin
                expected_trim = run_start + run_length / 2;
            end else begin
                expected_even = 1'b1;
                expected_lower = run_start + run_length / 2 - 1;
                for (int firing = 0; firing < code_cap; firing++)
                    outcomes[firing] = upper_fails(expected_lower, firing);
                vote = count_votes(outcomes, code_lead, code_cap);
                expected_trim = vote.fails ? expected_lower : expected_lower + 1;
                expected_pair_fires = vote.fires;
                expected_cycles += 1 + 8 * vote.fires + vote.taken_back;
            end
        end
        note_coverage(run_start, run_length, fired_codes < 8, capped, contested, check_capped);
    endtask

    // results
    int failures = 0;
    int cases = 0;
    int kind_count [8];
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
    // Only the firings up to the caps can be read, so only those are drawn.
    task automatic draw_noise(input real sigma_mv);
        for (int firing = 0; firing < code_cap; firing++) begin
            for (int code = 0; code < 8; code++)
                code_noise_mv[code * MAX_FIRES + firing] = sigma_mv * gauss();
            pair_noise_mv[firing] = sigma_mv * gauss();
        end
        for (int firing = 0; firing < check_cap; firing++)
            check_noise_mv[firing] = sigma_mv * gauss();
    endtask

    task automatic draw_model();
        real mim = uniform(-1.0, 1.0);
        real devices = uniform(-1.0, 1.0);
        real temperature = uniform(-1.0, 1.0);
        real noise_sigma = uniform(0.0, 3.0);
        from_table = 1'b0;
        reference_at_trip_mv = REF_MV;
        check_mv = CHECK_MV;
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
        // Up to 3 mV of noise a firing contests the codes near the trip and the tone
        // check, so that leads, caps and taken-back codes all come up.
        draw_noise(noise_sigma);
        // an exact tie in the pair comparison now and then
        if (pick(0, 15) == 0) begin
            peak = $floor(uniform(0.0, 7.0)) + 0.5;
            for (int firing = 0; firing < MAX_FIRES; firing++)
                pair_noise_mv[firing] = 0.0;
        end
    endtask

    task automatic draw_no_tone();
        draw_model();
        tone_on = 1'b0;
        // Large offsets now and then pass the check, and the sweep then gives all-pass
        // or no-pass.
        offset_mv = (pick(0, 3) == 0 ? 6.0 : 0.3) * gauss();
    endtask

    // Every pass pattern and pair outcome, forced through the decision noise, so
    // each decision takes exactly the lead's firings.
    task automatic draw_pattern(input int pattern, input bit upper_worse);
        draw_model();
        for (int firing = 0; firing < MAX_FIRES; firing++) begin
            for (int code = 0; code < 8; code++)
                code_noise_mv[code * MAX_FIRES + firing] = pattern[code] ? -1.0e3 : 1.0e3;
            check_noise_mv[firing] = -1.0e3;
            pair_noise_mv[firing] = upper_worse ? 1.0e3 : -1.0e3;
        end
    endtask

    // One calibration of the yield on a corner's ring, at the lowest tone. In units
    // of the reference detector's swing at -3 dBm, the sense detector gives
    // 10^((trip - ratio)/10) of it at each code, and one firing's noise and the
    // offset are their dB figures times the slope of that swing (ln 10 / 10 a dB).
    task automatic draw_yield(input int index);
        real slope = $ln(10.0) / 10.0;
        from_table = 1'b1;
        corner = index;
        trip_db = TRIP_DB;
        tone_dbm = YIELD_TONE_DBM;
        tone_on = 1'b1;
        reference_at_trip_mv = $pow(10.0, -YIELD_TONE_DBM / 10.0);
        check_mv = corner_check_ratio[index];
        offset_mv = corner_offset_db[index] * slope * gauss();
        draw_noise(corner_trip_error_db[index] * slope);
    endtask

    task automatic describe();
        if (from_table)
            $sformat(case_text, "corner %s, offset %.3f of the swing", corner_name[corner], offset_mv);
        else
            $sformat(case_text, "peak %.3f alpha %.4f trip %.2f dB tone %s%.2f dBm offset %.3f mV",
                     peak, alpha, trip_db, tone_on ? "" : "off, ", tone_dbm, offset_mv);
    endtask

    // one calibration
    // cal_start rises at a falling clock edge and is held for a few cycles. The
    // case kinds that disturb the calibration act a chosen number of rising edges
    // after the one that first samples cal_start.
    localparam int TIME_OUT_CYCLES = 600;

    task automatic run_case(input int kind, input int act_cycle);
        int cycles = 0;
        int start_cycles;
        bit saw_bias = 1'b0;
        bit expect_err;
        int hold = kind == YIELD ? 1 : pick(1, 4);
        int tx_edge;
        bit codes_ok = 1'b1;

        // A reset must find cal_start low, or its release would start a calibration.
        if (kind == RESET && act_cycle <= hold)
            act_cycle = hold + 1;
        tx_edge = act_cycle < 1 ? 1 : act_cycle;
        case_kind = kind;
        set_levels();
        describe();
        work_out_expected();
        if (kind == RESTART)
            act_cycle = pick(5, expected_cycles > 7 ? expected_cycles - 2 : 5);
        decide_ns = uniform(1.0, 40.0);
        flush_level = uniform(0.0, 1.0);
        fires = 0;
        check_fires = 0;
        sweep_fires = 0;
        last_code = 0;
        for (int code = 0; code < 8; code++)
            code_fires[code] = 0;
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
                while (cycles < TIME_OUT_CYCLES && !(saw_bias && !bias_en) && !(cycles > 12 && !saw_bias)) begin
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
        repeat (kind == YIELD ? 2 : 6) @(negedge clk);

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

        if (cycles >= TIME_OUT_CYCLES)
            fail($sformatf("time-out: bias_en still high after %0d cycles", TIME_OUT_CYCLES));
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
            for (int code = 0; code < 8; code++)
                if (code_fires[code] != expected_code_fires[code])
                    codes_ok = 1'b0;
            if (check_fires != expected_check_fires || !codes_ok || order_errors != 0
                || pair_fires != expected_pair_fires)
                fail($sformatf("firings: check %0d (%0d expected), codes %0d %0d %0d %0d %0d %0d %0d %0d (%0d %0d %0d %0d %0d %0d %0d %0d), %0d out of order, pair %0d (%0d)",
                               check_fires, expected_check_fires, code_fires[0], code_fires[1], code_fires[2],
                               code_fires[3], code_fires[4], code_fires[5], code_fires[6], code_fires[7],
                               expected_code_fires[0], expected_code_fires[1], expected_code_fires[2],
                               expected_code_fires[3], expected_code_fires[4], expected_code_fires[5],
                               expected_code_fires[6], expected_code_fires[7], order_errors, pair_fires,
                               expected_pair_fires));
            if (expected_check_fail && trim_changes != 0)
                fail("trim moved during a calibration that failed its tone check");
            if (saw_bias && cycles - start_cycles > longest_cycles)
                longest_cycles = cycles - start_cycles;
            kept_code = expected_done ? expected_trim : kept_code;
        end

        // idle afterwards, with the trim held
        tx_en = 1'b0;
        trim_changes = 0;
        fires = 0;
        repeat (kind == YIELD ? 2 : pick(4, 10)) @(negedge clk);
        if (bias_en !== 1'b0 || fires != 0 || trim_changes != 0 || trim !== 3'(kept_code))
            fail("not idle with the kept code after the calibration");
        cases++;
        kind_count[kind]++;
    endtask

    // yield table
    // Lines from arbmeas/ring_table.py: a corner's name, then eight ratios and
    // eight isolations in dB. A line that does not read is a failure.
    task automatic read_table(input string path);
        int file = $fopen(path, "r");
        string line;
        string name;
        real values [16];
        int read;
        if (file == 0) begin
            failures++;
            $display("FAIL cannot open the ring table %s", path);
            return;
        end
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            read = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f", name,
                           values[0], values[1], values[2], values[3], values[4], values[5], values[6],
                           values[7], values[8], values[9], values[10], values[11], values[12], values[13],
                           values[14], values[15]);
            if (read != 17 || corners == MAX_CORNERS) begin
                failures++;
                $display("FAIL ring table line not read: %s", line);
                continue;
            end
            corner_name[corners] = name;
            for (int code = 0; code < 8; code++) begin
                corner_ratio_db[8 * corners + code] = values[code];
                corner_isolation_db[8 * corners + code] = values[8 + code];
            end
            corners++;
        end
        $fclose(file);
        if (corners == 0) begin
            failures++;
            $display("FAIL no corner in the ring table %s", path);
        end
    endtask

    // noise table
    // Lines from arbmeas/noise_table.py: a corner's name, one firing's trip error,
    // the offset sigma (both dB) and the check's step over the swing. Every corner
    // of the ring table must have its line.
    task automatic read_noise_table(input string path);
        int file = $fopen(path, "r");
        string line;
        string name;
        real values [3];
        int read;
        int found;
        if (file == 0) begin
            failures++;
            $display("FAIL cannot open the noise table %s", path);
            return;
        end
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            read = $sscanf(line, "%s %f %f %f", name, values[0], values[1], values[2]);
            found = -1;
            for (int index = 0; index < corners; index++)
                if (corner_name[index] == name)
                    found = index;
            if (read != 4 || found < 0 || values[0] <= 0.0 || values[1] <= 0.0 || values[2] <= 0.0) begin
                failures++;
                $display("FAIL noise table line not read: %s", line);
                continue;
            end
            corner_trip_error_db[found] = values[0];
            corner_offset_db[found] = values[1];
            corner_check_ratio[found] = values[2];
            corner_noise_read[found] = 1'b1;
        end
        $fclose(file);
        for (int index = 0; index < corners; index++)
            if (!corner_noise_read[index]) begin
                failures++;
                $display("FAIL no line for corner %s in the noise table %s", corner_name[index], path);
            end
    endtask

    int applied [8];

    task automatic run_yield();
        int worst = -1;
        string worst_corner = "none";
        int low;
        int refused;
        int errors;
        int longest;
        real total_cycles;
        for (int index = 0; index < corners; index++) begin
            low = 0;
            refused = 0;
            errors = 0;
            longest = 0;
            total_cycles = 0.0;
            for (int code = 0; code < 8; code++)
                applied[code] = 0;
            for (int number = 0; number < yield_cases; number++) begin
                case_number++;
                draw_yield(index);
                run_case(YIELD, 0);
                if (expected_check_fail)
                    refused++;
                else if (!expected_done)
                    errors++;
                else begin
                    applied[expected_trim]++;
                    if (corner_isolation_db[8 * index + expected_trim] < LIMIT_DB)
                        low++;
                end
                total_cycles += expected_cycles;
                if (expected_cycles > longest)
                    longest = expected_cycles;
            end
            $display("yield %s: %0d calibrations, %0d applied a code under %.0f dB of band-worst isolation, %0d refused by the tone check, %0d all-pass or no-pass; codes 0-7 applied %0d %0d %0d %0d %0d %0d %0d %0d; %.1f cycles on average, %0d at most",
                     corner_name[index], yield_cases, low, LIMIT_DB, refused, errors, applied[0], applied[1],
                     applied[2], applied[3], applied[4], applied[5], applied[6], applied[7],
                     total_cycles / yield_cases, longest);
            if (low > worst) begin
                worst = low;
                worst_corner = corner_name[index];
            end
        end
        $display("yield worst %s", worst_corner);
        $display("yield_low_isolation %0d", worst);
    endtask

    // cases
    int planned;
    int model_cases = 3000;
    int no_tone_cases = 300;
    int abort_cases = 700;
    int restart_cases = 300;
    int reset_cases = 300;
    int refusal_cases = 100;
    string table_path;
    string noise_table_path;

    initial begin
        code_lead = dut.LEAD;
        code_cap = dut.CAP;
        check_lead = dut.CHECK_LEAD;
        check_cap = dut.CHECK_CAP;
        if ($value$plusargs("yield_cases=%d", yield_cases)) ;
        if (!$value$plusargs("ring_table=%s", table_path))
            table_path = "benches/logic/ring_table.txt";
        if (!$value$plusargs("noise_table=%s", noise_table_path))
            noise_table_path = "benches/logic/noise_table.txt";
        read_table(table_path);
        read_noise_table(noise_table_path);
        for (int index = 0; index < corners; index++) begin
            if ($value$plusargs("trip_error_db=%f", trip_error_db))
                corner_trip_error_db[index] = trip_error_db;
            if ($value$plusargs("offset_db=%f", offset_db))
                corner_offset_db[index] = offset_db;
            if ($value$plusargs("check_ratio=%f", check_ratio))
                corner_check_ratio[index] = check_ratio;
        end
        planned = model_cases + no_tone_cases + 512 + abort_cases + restart_cases + reset_cases
                  + refusal_cases + corners * yield_cases;
        $display("seed %h, %0d cases planned", random_state, planned);
        $display("cal_fsm lead %0d cap %0d", code_lead, code_cap);
        $display("cal_fsm check lead %0d cap %0d", check_lead, check_cap);
        $display("yield inputs at %.0f dBm, %0d calibrations a corner", YIELD_TONE_DBM, yield_cases);
        for (int index = 0; index < corners; index++)
            $display("yield inputs %s: %.3f dB a firing, %.3f dB of offset sigma, check step %.3f of the reference swing",
                     corner_name[index], corner_trip_error_db[index], corner_offset_db[index],
                     corner_check_ratio[index]);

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
            run_case(ABORT, pick(0, 110));
        end
        for (int index = 0; index < restart_cases; index++) begin
            case_number++;
            draw_model();
            run_case(RESTART, 0);
        end
        for (int index = 0; index < reset_cases; index++) begin
            case_number++;
            draw_model();
            run_case(RESET, pick(0, 110));
        end
        for (int index = 0; index < refusal_cases; index++) begin
            case_number++;
            draw_model();
            run_case(REFUSAL, 0);
        end
        for (int index = 0; index < 8; index++)
            $display("%0d %s cases", kind_count[index], kind_name[index]);
        for (int index = 0; index < COVERED; index++)
            $display("%0d cases with %s expected", covered[index], covered_name[index]);
        $display("longest calibration %0d cycles", longest_cycles);

        run_yield();

        if (cases != planned) begin
            failures++;
            $display("FAIL ran %0d of %0d cases", cases, planned);
        end
        $display("cases %0d", cases);
        $display("failures %0d", failures);
        $finish;
    end

    // A run that hangs counts as a failure, by clock cycles.
    initial begin
        repeat (40_000_000) @(posedge clk);
        $display("FAIL time-out after 40000000 cycles, %0d of %0d cases run", cases, planned);
        $display("cases %0d", cases);
        $display("failures %0d", failures + 1);
        $fatal(1);
    end

endmodule
