`timescale 1ns/1ps

module tb_cal_fsm;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_start = 1'b0;
    logic tx_en = 1'b0;
    logic cmp_out = 1'b0;
    logic [2:0] trim;
    logic bias_en, cmp_clk, tone_chk, az_live, cal_done, cal_err;

    cal_fsm dut (.*);

    always #50 clk = ~clk;

    // The expected firings and lengths below are written for these counts.
    localparam int LEAD = 2;
    localparam int CAP = 5;
    localparam int CHECK_LEAD = 5;
    localparam int CHECK_CAP = 31;

    // comparator model
    // A decision reads 1 for fail, 3 ns after the rising cmp_clk, and is held until
    // the next one, as the SR latch does. Bit k of a script answers the k-th firing
    // of its kind: the tone check, each code of the sweep, and the pair decisions.
    // A firing with az_live high stores its code for the pair decision after it.
    logic [31:0] check_script;
    logic [31:0] code_script [8];
    logic [31:0] pair_script;
    logic live_stored = 1'b0;
    logic [2:0] live_code;
    int fires = 0;
    int flushes = 0;
    int checks = 0;
    int live_fires = 0;
    int pair_fires = 0;
    int sweep_fires = 0;
    int code_fires [8];
    int order_errors = 0;
    int last_code = 0;
    realtime trim_changed = 0;
    realtime tone_chk_rose = 0;
    realtime tone_chk_fell = 0;
    realtime cmp_clk_fell = 0;
    realtime az_live_rose = 0;
    int trim_changes = 0;
    int timing_errors = 0;

    function automatic logic script_bit(input logic [31:0] script, input int index);
        return script[index > 31 ? 31 : index];
    endfunction

    always @(trim) begin
        trim_changed = $realtime;
        trim_changes++;
    end
    always @(posedge tone_chk) tone_chk_rose = $realtime;
    always @(posedge az_live) az_live_rose = $realtime;

    // tone_chk falls only under an auto-zero that lasts a cycle more
    always @(negedge tone_chk) begin
        tone_chk_fell = $realtime;
        if (bias_en && !cmp_clk)
            timing_errors++;
    end

    always @(posedge cmp_clk) begin
        fires++;
        if ($realtime - cmp_clk_fell < 199.0 && cmp_clk_fell > 0)
            timing_errors++;
        if (dut.state == 1) begin
            // flush at the end of the bias start-up
            flushes++;
            #3 cmp_out = 1'bx;
        end else if (tone_chk) begin
            if ($realtime - tone_chk_rose < 199.0)
                timing_errors++;
            checks++;
            #3 cmp_out = script_bit(check_script, checks - 1);
        end else if (az_live) begin
            live_fires++;
            if ($realtime - az_live_rose < 199.0 || $realtime - trim_changed < 199.0)
                timing_errors++;
            live_code = trim;
            live_stored = 1'b1;
            #3 cmp_out = 1'bx;
        end else if (live_stored) begin
            pair_fires++;
            if ($realtime - trim_changed < 199.0 || trim != live_code + 1'b1)
                timing_errors++;
            live_stored = 1'b0;
            #3 cmp_out = script_bit(pair_script, pair_fires - 1);
        end else begin
            if ($realtime - trim_changed < 199.0)
                timing_errors++;
            if (int'(trim) < last_code || int'(trim) > last_code + 1 || (sweep_fires == 0 && trim != 0))
                order_errors++;
            last_code = trim;
            sweep_fires++;
            code_fires[trim]++;
            #3 cmp_out = script_bit(code_script[trim], code_fires[trim] - 1);
        end
    end

    // The stored level must be the lower code's, and the auto-zero ahead of code 0
    // must end a cycle after tone_chk falls.
    always @(negedge cmp_clk) begin
        cmp_clk_fell = $realtime;
        if (bias_en && !tone_chk && $realtime - tone_chk_fell < 99.0)
            timing_errors++;
        if (live_stored && (!az_live || trim != live_code))
            timing_errors++;
    end

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (trim %0d done %b err %b bias %b at %0t)",
                     name, trim, cal_done, cal_err, bias_en, $time);
        end
    endtask

    task automatic pulse_start();
        @(negedge clk);
        cal_start = 1'b1;
        repeat (3) @(negedge clk);
        cal_start = 1'b0;
    endtask

    task automatic wait_idle(input int limit);
        int cycles = 0;
        @(negedge clk);
        while ((bias_en || cmp_clk || dut.state != 0) && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // scripts
    // fails: bit per code, decided silently with LEAD equal votes
    task automatic silent(input logic [7:0] fails);
        check_script = '0;
        for (int index = 0; index < 8; index++)
            code_script[index] = {32{fails[index]}};
    endtask

    task automatic clear_counts();
        fires = 0;
        flushes = 0;
        checks = 0;
        live_fires = 0;
        pair_fires = 0;
        sweep_fires = 0;
        for (int index = 0; index < 8; index++)
            code_fires[index] = 0;
        order_errors = 0;
        last_code = 0;
        timing_errors = 0;
        trim_changes = 0;
        live_stored = 1'b0;
    endtask

    // one full calibration; firings a code as 4 bits each, code 0 lowest; cycles
    // of bias_en high
    task automatic calibrate(input string name, input logic expect_done, input logic [2:0] expect_trim,
                             input int expect_checks, input logic [31:0] expect_code_fires,
                             input int expect_pair, input int expect_cycles);
        int cycles = 0;
        bit counts_ok = 1;
        clear_counts();
        pulse_start();
        while (bias_en !== 1'b1 && cycles < 10) begin
            @(posedge clk);
            #1 cycles++;
        end
        cycles = 0;
        while (bias_en === 1'b1 && cycles < 200) begin
            @(posedge clk);
            #1 cycles++;
        end
        wait_idle(20);
        for (int index = 0; index < 8; index++)
            if (code_fires[index] != int'(expect_code_fires[4 * index +: 4]))
                counts_ok = 0;
        check({name, ": one flush, counted tone check"}, flushes == 1 && checks == expect_checks);
        check({name, ": counted firings a code, in order"}, counts_ok && order_errors == 0);
        check({name, ": pair votes"}, live_fires == expect_pair && pair_fires == expect_pair);
        check({name, ": settling and auto-zero timing"}, timing_errors == 0);
        check({name, $sformatf(": %0d cycles (%0d expected)", cycles, expect_cycles)}, cycles == expect_cycles);
        check({name, ": bias off after"}, bias_en === 1'b0 && tone_chk === 1'b0 && az_live === 1'b0);
        check({name, ": done"}, cal_done === expect_done);
        check({name, ": err"}, cal_err === !expect_done);
        check({name, ": code"}, trim === expect_trim);
        if (!counts_ok || checks != expect_checks || pair_fires != expect_pair)
            $display("     checks %0d, pair %0d, code firings %0d %0d %0d %0d %0d %0d %0d %0d", checks, pair_fires,
                     code_fires[0], code_fires[1], code_fires[2], code_fires[3], code_fires[4], code_fires[5],
                     code_fires[6], code_fires[7]);
    endtask

    // Silent lengths in cycles of bias_en: 11 to the first check firing, three a
    // firing, two from the check's read to code 0, one to decide, nine to the first
    // pair vote's read and eight for each more.
    localparam int SILENT_CHECK = 11 + 3 * CHECK_LEAD;

    function automatic int silent_cycles(input int codes, input int pair_votes);
        return SILENT_CHECK + 2 + 3 * LEAD * codes + 1 + (pair_votes == 0 ? 0 : 9 + 8 * (pair_votes - 1));
    endfunction

    initial begin
        if (dut.LEAD != LEAD || dut.CAP != CAP || dut.CHECK_LEAD != CHECK_LEAD || dut.CHECK_CAP != CHECK_CAP) begin
            $display("FAIL the directed cases are written for LEAD %0d, CAP %0d, CHECK_LEAD %0d, CHECK_CAP %0d",
                     LEAD, CAP, CHECK_LEAD, CHECK_CAP);
            $fatal(1);
        end

        // reset
        #130;
        check("reset: code 4", trim === 3'd4);
        check("reset: outputs known", (^{trim, bias_en, cmp_clk, tone_chk, az_live, cal_done, cal_err}) !== 1'bx);
        check("reset: idle", bias_en === 1'b0 && cmp_clk === 1'b0 && tone_chk === 1'b0 && az_live === 1'b0
              && cal_done === 1'b0 && cal_err === 1'b0);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check("no start without cal_start", bias_en === 1'b0 && trim === 3'd4);

        // silent: odd run, stopped once the codes left cannot make a longer run
        silent(8'b1110_0011);
        pair_script = '0;
        calibrate("run 2-4", 1'b1, 3'd3, CHECK_LEAD, 32'h0022_2222, 0, silent_cycles(6, 0));

        // silent: every code needed
        silent(8'b1000_1111);
        calibrate("run 4-6", 1'b1, 3'd5, CHECK_LEAD, 32'h2222_2222, 0, silent_cycles(8, 0));

        // silent: even runs, counted pair
        silent(8'b1100_0011);
        pair_script = 32'hffff_ffff;
        calibrate("even run 2-5, upper leaks more", 1'b1, 3'd3, CHECK_LEAD, 32'h0222_2222, LEAD,
                  silent_cycles(7, LEAD));
        pair_script = 16'h0000;
        calibrate("even run 2-5, upper leaks less", 1'b1, 3'd4, CHECK_LEAD, 32'h0222_2222, LEAD,
                  silent_cycles(7, LEAD));
        silent(8'b0011_1111);
        calibrate("even run 6-7 at the top end", 1'b1, 3'd7, CHECK_LEAD, 32'h2222_2222, LEAD,
                  silent_cycles(8, LEAD));
        silent(8'b1111_1100);
        pair_script = 32'hffff_ffff;
        calibrate("even run 0-1 at the bottom end", 1'b1, 3'd0, CHECK_LEAD, 32'h0022_2222, LEAD,
                  silent_cycles(6, LEAD));

        // tie to the lowest run, and the longest run
        pair_script = '0;
        silent(8'b0001_0001);
        calibrate("tie 1-3 and 5-7", 1'b1, 3'd2, CHECK_LEAD, 32'h0002_2222, 0, silent_cycles(5, 0));
        silent(8'b1000_0010);
        calibrate("longer run wins", 1'b1, 3'd4, CHECK_LEAD, 32'h2222_2222, 0, silent_cycles(8, 0));
        silent(8'b0111_1111);
        calibrate("single code 7", 1'b1, 3'd7, CHECK_LEAD, 32'h2222_2222, 0, silent_cycles(8, 0));

        // all-pass and no-pass keep the previous code
        silent(8'b0000_0000);
        calibrate("all-pass", 1'b0, 3'd7, CHECK_LEAD, 32'h2222_2222, 0, silent_cycles(8, 0));
        silent(8'b1111_1111);
        calibrate("no-pass", 1'b0, 3'd7, CHECK_LEAD, 32'h2222_2222, 0, silent_cycles(8, 0));

        // lead: a code decided after a contest
        // Code 2 reads fail, pass, pass, pass: the passes lead by two at the fourth
        // firing. The second firing could have ended it, so code 3 was applied and
        // taken back, which costs two cycles.
        silent(8'b1110_0011);
        code_script[2] = 32'b1111_1111_1111_1111_1111_1111_1111_0001;
        calibrate("lead after a contest at code 2", 1'b1, 3'd3, CHECK_LEAD, 32'h0022_2422, 0,
                  silent_cycles(6, 0) + 6 + 2);
        // Code 4 reads pass, fail, fail, fail: it fails at the fourth firing, and the
        // run becomes 2-3.
        silent(8'b1110_0011);
        code_script[4] = 32'b1111_1111_1111_1111_1111_1111_1111_1110;
        pair_script = '0;
        calibrate("contested code 4 fails", 1'b1, 3'd3, CHECK_LEAD, 32'h0024_2222, LEAD,
                  silent_cycles(6, LEAD) + 6 + 2);

        // cap: no lead after CAP firings decides fail, even with the passes ahead
        silent(8'b1110_0011);
        code_script[2] = 32'b1111_1111_1111_1111_1111_1111_1110_1010;
        pair_script = 32'hffff_ffff;
        calibrate("cap at code 2, passes ahead by one", 1'b1, 3'd3, CHECK_LEAD, 32'h0022_2522, LEAD,
                  silent_cycles(6, LEAD) + 9 + 2 * 2);

        // both ends counted
        silent(8'b1111_1000);
        code_script[0] = 32'b0000_0000_0000_0000_0000_0000_0000_0010;
        calibrate("code 0 contested, run 0-2", 1'b1, 3'd1, CHECK_LEAD, 32'h0002_2224, 0,
                  silent_cycles(5, 0) + 6 + 2);
        silent(8'b0001_1111);
        code_script[7] = 32'b1111_1111_1111_1111_1111_1111_1111_1010;
        pair_script = '0;
        calibrate("code 7 capped, run 5-6", 1'b1, 3'd6, CHECK_LEAD, 32'h5222_2222, LEAD,
                  silent_cycles(8, LEAD) + 9);
        silent(8'b0001_1111);
        code_script[7] = 32'b0000_0000_0000_0000_0000_0000_0000_0001;
        calibrate("code 7 passes after a contest, run 5-7", 1'b1, 3'd6, CHECK_LEAD, 32'h4222_2222, 0,
                  silent_cycles(8, 0) + 6);

        // counted pair: lead after a contest, and cap toward the lower code
        silent(8'b1100_0011);
        pair_script = 32'b0000_0000_0000_0000_0000_0000_0000_0010;
        calibrate("pair passes after a contest", 1'b1, 3'd4, CHECK_LEAD, 32'h0222_2222, 4,
                  silent_cycles(7, 4) + 1);
        pair_script = 32'b0000_0000_0000_0000_0000_0000_0000_1010;
        calibrate("pair capped, lower code kept", 1'b1, 3'd3, CHECK_LEAD, 32'h0222_2222, CAP,
                  silent_cycles(7, CAP) + 2);

        // tone check: no tone fails before any code is applied
        silent(8'b0000_0000);
        check_script = 32'hffff_ffff;
        calibrate("no tone", 1'b0, 3'd3, CHECK_LEAD, 32'h0, 0, SILENT_CHECK);
        check("no tone: code never changed", trim_changes == 0);
        // a contested check that ends with the passes leading
        silent(8'b1110_0011);
        check_script = 32'h0000_0002;
        calibrate("tone check passes after a contest", 1'b1, 3'd3, CHECK_LEAD + 2, 32'h0022_2222, 0,
                  silent_cycles(6, 0) + 3 * 2);
        // cap: the passes lead by one after CHECK_CAP firings, which fails
        check_script = 32'haaaa_aaaa;
        calibrate("tone check capped", 1'b0, 3'd3, CHECK_CAP, 32'h0, 0, 11 + 3 * CHECK_CAP);
        check("capped check: code never changed", trim_changes == 0);
        check_script = '0;

        // a good calibration after an error clears it
        silent(8'b1100_0111);
        calibrate("recover after error", 1'b1, 3'd4, CHECK_LEAD, 32'h0222_2222, 0, silent_cycles(7, 0));

        // refused with tx_en
        tx_en = 1'b1;
        fires = 0;
        pulse_start();
        repeat (12) @(negedge clk);
        check("tx_en start: refused", cal_err === 1'b1 && cal_done === 1'b0);
        check("tx_en start: bias stays off", bias_en === 1'b0 && fires == 0);
        check("tx_en start: code kept", trim === 3'd4);
        tx_en = 1'b0;
        repeat (3) @(negedge clk);

        // held cal_start does not restart
        silent(8'b1000_0011);
        clear_counts();
        @(negedge clk);
        cal_start = 1'b1;
        repeat (4) @(negedge clk);
        wait_idle(200);
        repeat (20) @(negedge clk);
        check("held start: one calibration", sweep_fires == 2 * 8 && cal_done === 1'b1 && trim === 3'd4);
        cal_start = 1'b0;
        repeat (3) @(negedge clk);

        // tx_en rising mid-calibration
        silent(8'b0001_1111);
        calibrate("code 6 first", 1'b1, 3'd6, CHECK_LEAD, 32'h2222_2222, 0, silent_cycles(8, 0));
        silent(8'b1100_0011);
        pulse_start();
        wait (dut.state == 3);
        repeat (10) @(negedge clk);
        check("abort: sweeping before tx_en", bias_en === 1'b1 && dut.state == 3);
        tx_en = 1'b1;
        repeat (4) @(negedge clk);
        check("abort: err", cal_err === 1'b1 && cal_done === 1'b0);
        check("abort: bias off", bias_en === 1'b0 && cmp_clk === 1'b0 && tone_chk === 1'b0);
        check("abort: code kept", trim === 3'd6);
        repeat (40) @(negedge clk);
        check("abort: stays idle", bias_en === 1'b0 && trim === 3'd6);
        tx_en = 1'b0;
        repeat (3) @(negedge clk);

        // reset mid-calibration
        pulse_start();
        repeat (30) @(negedge clk);
        check("reset mid: sweeping", bias_en === 1'b1);
        #20 rst_n = 1'b0;
        #10;
        check("reset mid: code 4", trim === 3'd4);
        check("reset mid: outputs cleared", bias_en === 1'b0 && cmp_clk === 1'b0
              && cal_done === 1'b0 && cal_err === 1'b0);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (40) @(negedge clk);
        check("reset mid: stays idle", bias_en === 1'b0 && trim === 3'd4);

        // unused step values
        silent(8'b1111_0001);
        calibrate("before forced step", 1'b1, 3'd2, CHECK_LEAD, 32'h0002_2222, 0, silent_cycles(5, 0));
        pulse_start();
        wait (dut.state == 3);
        @(negedge clk);
        dut.step = 4'd12;
        wait_idle(120);
        check("forced sweep step: err, code kept", dut.state == 0 && cal_err === 1'b1 && trim === 3'd2
              && bias_en === 1'b0 && cmp_clk === 1'b0);
        silent(8'b1110_0001);
        pair_script = 32'hffff_ffff;
        calibrate("after forced step", 1'b1, 3'd2, CHECK_LEAD, 32'h0022_2222, LEAD, silent_cycles(6, LEAD));

        // tx_en rising during the pair comparison
        silent(8'b1100_0011);
        pair_script = '0;
        pulse_start();
        wait (dut.state == 5);
        repeat (6) @(negedge clk);
        check("pair abort: comparing", az_live === 1'b0 && trim === 3'd4);
        tx_en = 1'b1;
        repeat (4) @(negedge clk);
        check("pair abort: err, code kept", cal_err === 1'b1 && cal_done === 1'b0 && trim === 3'd2);
        check("pair abort: outputs idle", bias_en === 1'b0 && cmp_clk === 1'b0 && az_live === 1'b0);
        tx_en = 1'b0;
        repeat (3) @(negedge clk);

        // unused step values in the check and the pair comparison
        pulse_start();
        wait (dut.state == 2);
        @(negedge clk);
        dut.step = 4'd12;
        wait_idle(40);
        check("forced check step: err, code kept", dut.state == 0 && cal_err === 1'b1 && trim === 3'd2
              && tone_chk === 1'b0 && bias_en === 1'b0);
        pulse_start();
        wait (dut.state == 5);
        dut.step = 4'd12;
        wait_idle(40);
        check("forced pair step: err, code kept", dut.state == 0 && cal_err === 1'b1 && trim === 3'd2
              && az_live === 1'b0 && bias_en === 1'b0);
        silent(8'b1110_0011);
        calibrate("after forced pair step", 1'b1, 3'd3, CHECK_LEAD, 32'h0022_2222, 0, silent_cycles(6, 0));

        $display("silent lengths: failed tone check %0d cycles, odd run over every code %0d, even run over every code %0d",
                 SILENT_CHECK, silent_cycles(8, 0), silent_cycles(8, LEAD));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1);
    end

endmodule
