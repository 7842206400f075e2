`timescale 1ns/1ps

// cal_fsm against a comparator that answers from a table of tx-to-rx voltage ratio by code
module cal_driver;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_start = 1'b0;
    logic tx_en = 1'b0;
    logic cmp_out = 1'b0;
    logic [2:0] trim;
    logic bias_en, cmp_clk, tone_chk, az_live, cal_done, cal_err;

    cal_fsm dut (.*);

    always #50 clk = ~clk;

    // ratios and trip in millidecibels, tone 1 when the tone check passes
    integer ratio [8];
    integer trip;
    integer tone;
    logic stored_valid = 1'b0;
    logic [2:0] stored;

    integer value;

    initial begin
        for (int code = 0; code < 8; code++) begin
            if (!$value$plusargs($sformatf("ratio%0d=%%d", code), value))
                $fatal(1, "missing +ratio%0d", code);
            ratio[code] = value;
        end
        if (!$value$plusargs("trip=%d", trip))
            $fatal(1, "missing +trip");
        if (!$value$plusargs("tone=%d", tone))
            $fatal(1, "missing +tone");
    end

    // A decision reads 1 for fail 3 ns after the rising cmp_clk, as the SR latch holds it.
    // A firing with az_live high stores its code, and the next one then fails when its
    // own code leaks more than the stored one.
    always @(posedge cmp_clk) begin
        #3;
        if (tone_chk) begin
            cmp_out = (tone == 0);
        end else if (az_live) begin
            stored = trim;
            stored_valid = 1'b1;
        end else if (stored_valid) begin
            cmp_out = ratio[trim] < ratio[stored];
            stored_valid = 1'b0;
        end else begin
            cmp_out = ratio[trim] < trip;
        end
    end

    initial begin
        #200 rst_n = 1'b1;
        #300 cal_start = 1'b1;
        #300 cal_start = 1'b0;
        fork
            wait (cal_done || cal_err);
            #20000;
        join_any
        if (!cal_done && !cal_err)
            $fatal(1, "calibration did not end");
        $display("result code=%0d done=%0d err=%0d", trim, cal_done, cal_err);
        $finish;
    end

endmodule
