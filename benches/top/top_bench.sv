`timescale 1ns/1ps

// cal_fsm with the top bench's sequencer beside it. One clock after the
// calibration ends, tx_drive is high for one clock (transmit window), then the
// tone moves from tx to ant (receive window), and one clock later record_end
// asks ngspice to stop the transient.
module top_bench (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       tx_en,
    input  logic       cmp_out,
    output logic [2:0] trim,
    output logic       bias_en,
    output logic       cmp_clk,
    output logic       tone_chk,
    output logic       az_live,
    output logic       cal_done,
    output logic       cal_err,
    output logic       tx_drive,
    output logic       tone_at_ant,
    output logic       record_end
);

    cal_fsm fsm (
        .clk, .rst_n, .cal_start, .tx_en, .cmp_out,
        .trim, .bias_en, .cmp_clk, .tone_chk, .az_live, .cal_done, .cal_err
    );

    // clocks since the calibration ended
    logic [1:0] after_end;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            after_end <= '0;
            tx_drive <= 1'b0;
            tone_at_ant <= 1'b0;
            record_end <= 1'b0;
        end else if (cal_done || cal_err) begin
            if (after_end != 2'd3)
                after_end <= after_end + 1'b1;
            tx_drive <= after_end == 2'd0;
            tone_at_ant <= after_end >= 2'd1;
            record_end <= after_end >= 2'd2;
        end
    end

endmodule
