`timescale 1ns/1ps

// Replays the inputs that the calibration transient gave cal_fsm on its
// synthesized netlist and writes the activity of the calibration window.
module power_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_start = 1'b0;
    logic tx_en = 1'b0;
    logic cmp_out = 1'b0;
    wire [2:0] trim;
    wire bias_en, cmp_clk, tone_chk, az_live, cal_done, cal_err;

    cal_fsm dut (.*);

    // stimulus file
    // Each line is a time in ps, an input number (0 clk, 1 rst_n, 2 cal_start,
    // 3 tx_en, 4 cmp_out) and its new value, in time order.
    string stimulus, vcd;
    longint start_ps, stop_ps;
    integer file, input_number, value;
    longint at_ps;
    int events = 0;

    // The VCD's span must be the window, since report_power takes it as the period,
    // so window_end changes once at the stop. Without +vcd the replay runs past the
    // stop and prints the outputs, to compare with the transient's.
    logic window_end = 1'b0;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)
            || !$value$plusargs("start=%d", start_ps) || !$value$plusargs("stop=%d", stop_ps)) begin
            $display("error: power_tb needs +stimulus, +start and +stop");
            $fatal(1);
        end
        file = $fopen(stimulus, "r");
        if (file == 0) begin
            $display("error: cannot open %s", stimulus);
            $fatal(1);
        end
        fork
            if ($value$plusargs("vcd=%s", vcd)) begin
                #(start_ps * 1ps);
                $dumpfile(vcd);
                $dumpvars(0, dut);
                $dumpvars(1, window_end);
                #((stop_ps - start_ps) * 1ps);
                window_end = 1'b1;
                #0 $dumpflush;
                $display("power_tb: %0d input events, window %0d to %0d ps", events, start_ps, stop_ps);
                $finish;
            end else begin
                #(stop_ps * 1ps + 50ns);
                $display("power_tb: trim %0d cal_done %b cal_err %b after the window", trim, cal_done, cal_err);
                $finish;
            end
            while ($fscanf(file, "%d %d %d\n", at_ps, input_number, value) == 3) begin
                if (at_ps * 1ps < $realtime) begin
                    $display("error: stimulus out of time order at %0d ps", at_ps);
                    $fatal(1);
                end
                #(at_ps * 1ps - $realtime);
                events++;
                case (input_number)
                    0: clk = value[0];
                    1: rst_n = value[0];
                    2: cal_start = value[0];
                    3: tx_en = value[0];
                    4: cmp_out = value[0];
                    default: begin
                        $display("error: no input %0d", input_number);
                        $fatal(1);
                    end
                endcase
            end
        join
    end

endmodule
