`timescale 1ns/1ps

// Trim calibration for the receive-mode ring. A rising edge of cal_start (with
// tx_en low) turns the bias on, fires the comparator once to auto-zero it with a
// settled bias, and then checks for the tone with the sense tap grounded. With a
// tone present it applies codes 0 to 7 in turn, fires the comparator once per code
// after two cycles of settling, and applies the centre of the longest run of
// passing codes (lowest run on a tie). For an even run the two middle codes are
// compared directly: the comparator is auto-zeroed with the taps live at the lower
// one and decides at the upper one. No tone, a refusal, an abort, all-pass and
// no-pass raise cal_err and keep the code that was applied before.

module cal_fsm #(
    parameter int BIAS_CYCLES = 8
) (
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
    output logic       cal_err
);

    localparam logic [2:0] RESET_CODE = 3'd4;
    localparam logic [3:0] FLUSH_STEP = 4'(BIAS_CYCLES - 2);
    localparam logic [3:0] LAST_BIAS_STEP = 4'(BIAS_CYCLES - 1);

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        BIAS   = 3'd1,
        CHECK  = 3'd2,
        SWEEP  = 3'd3,
        DECIDE = 3'd4,
        PAIR   = 3'd5
    } state_t;

    state_t state;
    logic [3:0] step;
    logic [1:0] phase;
    logic [7:0] pass;
    logic [2:0] kept;

    // input synchronisers
    logic [2:0] start_sync;
    logic [1:0] tx_sync;
    logic [1:0] cmp_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            tx_sync <= '0;
            cmp_sync <= '0;
        end else begin
            start_sync <= {start_sync[1:0], cal_start};
            tx_sync <= {tx_sync[0], tx_en};
            cmp_sync <= {cmp_sync[0], cmp_out};
        end
    end

    wire start_edge = start_sync[1] & ~start_sync[2];
    wire tx_on = tx_sync[1];
    wire cmp_fail = cmp_sync[1];

    // longest passing run
    logic [3:0] run_start, run_length;

    always_comb begin
        logic [3:0] start, length;
        start = '0;
        length = '0;
        run_start = '0;
        run_length = '0;
        for (int code = 0; code < 8; code++) begin
            if (pass[code]) begin
                if (length == 0)
                    start = 4'(code);
                length = length + 1'b1;
                if (length > run_length) begin
                    run_length = length;
                    run_start = start;
                end
            end else begin
                length = '0;
            end
        end
    end

    // lower middle of the run, its centre when the run is odd
    wire [3:0] middle = run_start + ((run_length - 1'b1) >> 1);
    wire even_run = ~run_length[0];

    task automatic finish(input logic failed, input logic [2:0] code);
        state <= IDLE;
        bias_en <= 1'b0;
        cmp_clk <= 1'b0;
        tone_chk <= 1'b0;
        az_live <= 1'b0;
        if (failed) begin
            trim <= kept;
            cal_err <= 1'b1;
        end else begin
            trim <= code;
            kept <= code;
            cal_done <= 1'b1;
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= '0;
            phase <= '0;
            pass <= '0;
            trim <= RESET_CODE;
            kept <= RESET_CODE;
            bias_en <= 1'b0;
            cmp_clk <= 1'b0;
            tone_chk <= 1'b0;
            az_live <= 1'b0;
            cal_done <= 1'b0;
            cal_err <= 1'b0;
        end else if (state != IDLE && tx_on) begin
            // abort
            finish(1'b1, kept);
        end else begin
            case (state)
                IDLE: begin
                    bias_en <= 1'b0;
                    cmp_clk <= 1'b0;
                    tone_chk <= 1'b0;
                    az_live <= 1'b0;
                    if (start_edge) begin
                        cal_done <= 1'b0;
                        cal_err <= tx_on;
                        if (!tx_on) begin
                            state <= BIAS;
                            bias_en <= 1'b1;
                            step <= '0;
                        end
                    end
                end

                // The last bias cycle fires the comparator once, so the first
                // decision follows an auto-zero made with the bias settled.
                BIAS: begin
                    step <= step + 1'b1;
                    if (step == FLUSH_STEP)
                        cmp_clk <= 1'b1;
                    if (step >= LAST_BIAS_STEP) begin
                        state <= CHECK;
                        step <= '0;
                        cmp_clk <= 1'b0;
                    end
                end

                // Tone check: tone_chk rises a cycle after the flush's auto-zero
                // ends, two cycles of settling, one decision. cmp_clk stays high a
                // cycle after tone_chk falls, so the auto-zero ahead of code 0 holds
                // no part of the check's offset. No code is applied before the
                // decision is read, so a failed check leaves the trim untouched.
                CHECK: begin
                    step <= step + 1'b1;
                    case (step)
                        4'd0: tone_chk <= 1'b1;
                        4'd1: ;
                        4'd2: cmp_clk <= 1'b1;
                        4'd3: tone_chk <= 1'b0;
                        4'd4: cmp_clk <= 1'b0;
                        4'd5: begin
                            if (cmp_fail) begin
                                finish(1'b1, kept);
                            end else begin
                                state <= SWEEP;
                                step <= '0;
                                phase <= '0;
                                pass <= '0;
                                trim <= '0;
                            end
                        end
                        default: finish(1'b1, kept);
                    endcase
                end

                // Each code takes three cycles: two to settle, then cmp_clk high for
                // one. The synchronised decision of a firing is read in the second
                // cycle of the next code, so a ninth step only drains the last one.
                SWEEP: begin
                    case (phase)
                        2'd0: phase <= 2'd1;
                        2'd1: begin
                            if (step != 0)
                                pass[step[2:0] - 1'b1] <= ~cmp_fail;
                            if (step[3]) begin
                                state <= DECIDE;
                            end else begin
                                phase <= 2'd2;
                                cmp_clk <= 1'b1;
                            end
                        end
                        2'd2: begin
                            cmp_clk <= 1'b0;
                            phase <= 2'd0;
                            step <= step + 1'b1;
                            if (step != 4'd7)
                                trim <= step[2:0] + 1'b1;
                        end
                        default: phase <= 2'd0;
                    endcase
                end

                DECIDE: begin
                    if (pass == 8'h00 || pass == 8'hff) begin
                        finish(1'b1, kept);
                    end else if (even_run) begin
                        state <= PAIR;
                        step <= '0;
                        trim <= middle[2:0];
                        az_live <= 1'b1;
                    end else begin
                        finish(1'b0, middle[2:0]);
                    end
                end

                // Even run: auto-zero with the taps live at the lower middle code,
                // then decide at the upper one. A failing decision means the upper
                // code leaks more. The trim and az_live change a cycle after the
                // auto-zero ends, so the stored level never sees the upper code.
                PAIR: begin
                    step <= step + 1'b1;
                    case (step)
                        4'd0: ;
                        4'd1: cmp_clk <= 1'b1;
                        4'd2: cmp_clk <= 1'b0;
                        4'd3: begin
                            az_live <= 1'b0;
                            trim <= middle[2:0] + 1'b1;
                        end
                        4'd4: ;
                        4'd5: cmp_clk <= 1'b1;
                        4'd6: cmp_clk <= 1'b0;
                        4'd7: ;
                        4'd8: finish(1'b0, cmp_fail ? middle[2:0] : middle[2:0] + 1'b1);
                        default: finish(1'b1, kept);
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
