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

    // comparator model
    // A decision reads 1 for fail, 3 ns after the rising cmp_clk, and is held until
    // the next one, as the SR latch does. The tone check fails without a tone. A
    // firing with az_live high stores its code, and the next decision then fails
    // when its own code leaks more than the stored one (upper_worse).
    logic [7:0] fail_codes = 8'hff;
    logic tone = 1'b1;
    logic upper_worse = 1'b0;
    logic live_stored = 1'b0;
    logic [2:0] live_code;
    int fires = 0;
    int flushes = 0;
    int checks = 0;
    int live_fires = 0;
    int pair_fires = 0;
    int code_fires = 0;
    logic [2:0] fired_code [8];
    realtime trim_changed = 0;
    realtime tone_chk_rose = 0;
    realtime tone_chk_fell = 0;
    realtime cmp_clk_fell = 0;
    realtime az_live_rose = 0;
    int trim_changes = 0;
    int timing_errors = 0;

    always @(trim) begin
        trim_changed = $realtime;
        trim_changes++;
    end
    always @(posedge tone_chk) tone_chk_rose = $realtime;
    always @(negedge tone_chk) tone_chk_fell = $realtime;
    always @(posedge az_live) az_live_rose = $realtime;

    always @(posedge cmp_clk) begin
        fires++;
        if ($realtime - cmp_clk_fell < 199.0 && cmp_clk_fell > 0)
            timing_errors++;
        if (dut.state == 1) begin
            // flush at the end of the bias start-up
            flushes++;
            #3 cmp_out = 1'bx;
        end else if (tone_chk) begin
            checks++;
            if ($realtime - tone_chk_rose < 199.0)
                timing_errors++;
            #3 cmp_out = !tone;
        end else if (az_live) begin
            live_fires++;
            if ($realtime - az_live_rose < 199.0 || $realtime - trim_changed < 199.0)
                timing_errors++;
            live_code = trim;
            live_stored = 1'b1;
            #3 cmp_out = fail_codes[trim];
        end else if (live_stored) begin
            pair_fires++;
            if ($realtime - trim_changed < 199.0 || trim != live_code + 1'b1)
                timing_errors++;
            live_stored = 1'b0;
            #3 cmp_out = upper_worse;
        end else begin
            if ($realtime - trim_changed < 199.0)
                timing_errors++;
            if (code_fires < 8)
                fired_code[code_fires] = trim;
            code_fires++;
            #3 cmp_out = fail_codes[trim];
        end
    end

    // The check's offset and the live taps must not reach the auto-zero that ends
    // here, and the stored level must be the lower code's.
    always @(negedge cmp_clk) begin
        cmp_clk_fell = $realtime;
        if (tone_chk || ($realtime - tone_chk_fell < 99.0 && tone_chk_fell > 0))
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

    // one full calibration with a given set of failing codes
    task automatic calibrate(input string name, input logic [7:0] fails,
                             input logic expect_done, input logic [2:0] expect_trim,
                             input logic expect_pair = 1'b0, input logic worse = 1'b0);
        bit order_ok = 1;
        fail_codes = fails;
        upper_worse = worse;
        fires = 0;
        flushes = 0;
        checks = 0;
        live_fires = 0;
        pair_fires = 0;
        code_fires = 0;
        timing_errors = 0;
        live_stored = 1'b0;
        pulse_start();
        repeat (4) @(negedge clk);
        check({name, ": bias on"}, bias_en === 1'b1);
        check({name, ": flags cleared at start"}, cal_done === 1'b0 && cal_err === 1'b0);
        wait_idle(80);
        for (int code = 0; code < 8; code++)
            if (fired_code[code] !== 3'(code)) order_ok = 0;
        check({name, ": one flush and one tone check"}, flushes == 1 && checks == 1);
        check({name, ": one decision per code in order"}, code_fires == 8 && order_ok);
        check({name, ": pair comparison"}, live_fires == 32'(expect_pair) && pair_fires == 32'(expect_pair));
        check({name, ": settling and auto-zero timing"}, timing_errors == 0);
        check({name, ": bias off after"}, bias_en === 1'b0 && tone_chk === 1'b0 && az_live === 1'b0);
        check({name, ": done"}, cal_done === expect_done);
        check({name, ": err"}, cal_err === !expect_done);
        check({name, ": code"}, trim === expect_trim);
    endtask

    initial begin
        // reset
        #130;
        check("reset: code 4", trim === 3'd4);
        check("reset: outputs known", (^{trim, bias_en, cmp_clk, tone_chk, az_live, cal_done, cal_err}) !== 1'bx);
        check("reset: idle", bias_en === 1'b0 && cmp_clk === 1'b0 && tone_chk === 1'b0 && az_live === 1'b0
              && cal_done === 1'b0 && cal_err === 1'b0);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check("no start without cal_start", bias_en === 1'b0 && trim === 3'd4);

        // odd run in the middle
        calibrate("run 2-4", 8'b1110_0011, 1'b1, 3'd3);

        // even runs compare their two middle codes
        calibrate("even run 2-5, upper leaks more", 8'b1100_0011, 1'b1, 3'd3, 1'b1, 1'b1);
        calibrate("even run 2-5, upper leaks less", 8'b1100_0011, 1'b1, 3'd4, 1'b1, 1'b0);
        calibrate("even run 6-7, upper leaks less", 8'b0011_1111, 1'b1, 3'd7, 1'b1, 1'b0);
        calibrate("even run 0-1, upper leaks more", 8'b1111_1100, 1'b1, 3'd0, 1'b1, 1'b1);

        // runs at either end
        calibrate("run 0-2", 8'b1111_1000, 1'b1, 3'd1);
        calibrate("run 5-7", 8'b0001_1111, 1'b1, 3'd6);
        calibrate("single code 7", 8'b0111_1111, 1'b1, 3'd7);

        // tie goes to the lowest run
        calibrate("tie 1-3 and 5-7", 8'b0001_0001, 1'b1, 3'd2);
        calibrate("longer run wins", 8'b1000_0010, 1'b1, 3'd4);
        calibrate("set code 5", 8'b1000_1111, 1'b1, 3'd5);

        // all-pass and no-pass keep the previous code
        calibrate("all-pass", 8'b0000_0000, 1'b0, 3'd5);
        calibrate("no-pass", 8'b1111_1111, 1'b0, 3'd5);

        // no tone: the check fails before any code is applied
        tone = 1'b0;
        fail_codes = 8'b0000_0000;
        fires = 0;
        checks = 0;
        code_fires = 0;
        trim_changes = 0;
        pulse_start();
        wait_idle(80);
        check("no tone: err", cal_err === 1'b1 && cal_done === 1'b0);
        check("no tone: code kept, never changed", trim === 3'd5 && trim_changes == 0);
        check("no tone: flush and check only", fires == 2 && checks == 1 && code_fires == 0);
        check("no tone: bias off", bias_en === 1'b0 && tone_chk === 1'b0 && cmp_clk === 1'b0);
        tone = 1'b1;

        // a good calibration after an error clears it
        calibrate("recover after error", 8'b1100_0111, 1'b1, 3'd4);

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
        fail_codes = 8'b1000_0011;
        fires = 0;
        code_fires = 0;
        @(negedge clk);
        cal_start = 1'b1;
        repeat (4) @(negedge clk);
        wait_idle(80);
        repeat (20) @(negedge clk);
        check("held start: one calibration", code_fires == 8 && cal_done === 1'b1 && trim === 3'd4);
        cal_start = 1'b0;
        repeat (3) @(negedge clk);

        // tx_en rising mid-calibration
        calibrate("code 6 first", 8'b0001_1111, 1'b1, 3'd6);
        fail_codes = 8'b1100_0011;
        pulse_start();
        repeat (24) @(negedge clk);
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
        repeat (20) @(negedge clk);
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

        // unused counter values
        calibrate("before forced phase", 8'b1111_0001, 1'b1, 3'd2);
        pulse_start();
        repeat (14) @(negedge clk);
        dut.phase = 2'd3;
        dut.step = 4'd12;
        wait_idle(120);
        check("forced phase: back to idle", dut.state == 0 && bias_en === 1'b0 && cmp_clk === 1'b0);
        calibrate("after forced phase", 8'b1110_0001, 1'b1, 3'd2, 1'b1, 1'b1);

        // tx_en rising during the pair comparison
        fail_codes = 8'b1100_0011;
        upper_worse = 1'b0;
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

        // unused step value in the pair comparison
        pulse_start();
        wait (dut.state == 5);
        dut.step = 4'd12;
        wait_idle(40);
        check("forced pair step: err, code kept", dut.state == 0 && cal_err === 1'b1 && trim === 3'd2
              && az_live === 1'b0 && bias_en === 1'b0);
        calibrate("after forced pair step", 8'b1110_0011, 1'b1, 3'd3);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

    initial begin
        #1_000_000;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1);
    end

endmodule
