`timescale 1ns/1ps

// Reset test: every output of cal_fsm must be known and at its reset value after
// a power-up reset and after a reset in the middle of a calibration. Four copies
// see the power-up reset with different levels on the other inputs.
module tb_reset;

    localparam int COPIES = 4;
    localparam logic [2:0] RESET_CODE = 3'd4;

    logic clk = 1'b0;
    logic rst_n;
    logic [COPIES-1:0] cal_start;
    logic [COPIES-1:0] tx_en;
    logic [COPIES-1:0] cmp_out;
    wire [2:0] trim [COPIES];
    wire [COPIES-1:0] bias_en, cmp_clk, tone_chk, az_live, cal_done, cal_err;

    // Input levels while rst_n is low are all low, all high and two mixtures. At
    // power-up rst_n is unknown for 1 ns before it is driven low, which is also the
    // edge that an RTL flip-flop needs to see the reset.
    initial begin
        #1 rst_n = 1'b0;
    end
    initial begin
        cal_start = 4'b1010;
        tx_en = 4'b0110;
        cmp_out = 4'b1100;
    end

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        cal_fsm dut (
            .clk(clk), .rst_n(rst_n), .cal_start(cal_start[copy]), .tx_en(tx_en[copy]),
            .cmp_out(cmp_out[copy]), .trim(trim[copy]), .bias_en(bias_en[copy]),
            .cmp_clk(cmp_clk[copy]), .tone_chk(tone_chk[copy]), .az_live(az_live[copy]),
            .cal_done(cal_done[copy]), .cal_err(cal_err[copy])
        );
    end

    always #50 clk = ~clk;

    int unknowns = 0;
    int wrong = 0;
    int checks = 0;

    // Each unknown or floating output bit counts once a check.
    task automatic check_outputs(input string when, input int copy, input bit at_reset);
        logic [8:0] bits = {trim[copy], bias_en[copy], cmp_clk[copy], tone_chk[copy], az_live[copy],
                            cal_done[copy], cal_err[copy]};
        int count = 0;
        checks++;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if ($isunknown(bits[bit_index]))
                count++;
        if (count != 0)
            $display("UNKNOWN %s, copy %0d: %0d output bits unknown (trim %b, flags %b)", when, copy,
                     count, trim[copy], bits[5:0]);
        unknowns += count;
        if (at_reset && count == 0 && bits !== {RESET_CODE, 6'b0}) begin
            $display("WRONG %s, copy %0d: trim %0d, flags %b", when, copy, trim[copy], bits[5:0]);
            wrong++;
        end
    endtask

    task automatic check_all(input string when, input bit at_reset);
        for (int copy = 0; copy < COPIES; copy++)
            check_outputs(when, copy, at_reset);
    endtask

    // comparator stand-in: alternate decisions, so the sweep finds runs
    int firings = 0;
    always @(posedge cmp_clk[0]) begin
        firings++;
        #3 cmp_out = {COPIES{firings % 3 == 0}};
    end

    initial begin
        // power-up with every input driven and rst_n low from time zero
        #6 check_all("5 ns into the power-up reset", 1'b1);
        #244 check_all("during the power-up reset, clock running", 1'b1);
        @(negedge clk) rst_n = 1'b1;
        #5 check_all("just after reset release", 1'b0);

        // every copy idle with known outputs for a few cycles, then one calibration
        cal_start = '0;
        tx_en = '0;
        cmp_out = '0;
        repeat (5) @(negedge clk);
        check_all("idle after the power-up reset", 1'b0);
        cal_start = '1;
        repeat (3) @(negedge clk);
        cal_start = '0;
        repeat (25) @(negedge clk);
        check_all("sweeping", 1'b0);

        // asynchronous reset in the middle of the sweep, off the clock edges
        #17 rst_n = 1'b0;
        #5 check_all("5 ns into a reset mid-calibration", 1'b1);
        #136 check_all("during a reset mid-calibration", 1'b1);
        @(negedge clk) rst_n = 1'b1;
        repeat (10) @(negedge clk);
        check_all("idle after a reset mid-calibration", 1'b1);

        // a reset during the pair comparison of an even run
        cal_start = '1;
        repeat (2) @(negedge clk);
        cal_start = '0;
        repeat (44) @(negedge clk);
        #33 rst_n = 1'b0;
        #5 check_all("5 ns into a reset late in a calibration", 1'b1);
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_all("idle after a reset late in a calibration", 1'b1);

        $display("reset checks %0d, copies %0d", checks, COPIES);
        $display("reset_wrong %0d", wrong);
        $display("reset_unknowns %0d", unknowns);
        $finish;
    end

    initial begin
        repeat (2000) @(posedge clk);
        $display("FAIL reset test time-out");
        $display("reset_unknowns %0d", unknowns + 1);
        $fatal(1);
    end

endmodule
