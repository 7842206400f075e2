`timescale 1ns/1ps

// Trim calibration for the receive-mode ring. A rising edge of cal_start (with
// tx_en low) turns the bias on, waits for it, then applies codes 0 to 7 in turn
// and fires the comparator once per code after two cycles of settling. The centre
// of the longest run of passing codes is applied (lower middle of an even run,
// lowest run on a tie). A refused, aborted, all-pass or no-pass calibration raises
// cal_err and keeps the code that was applied before.

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       tx_en,
    input  logic       cmp_out,
    output logic [2:0] trim,
    output logic       bias_en,
    output logic       cmp_clk,
    output logic       cal_done,
    output logic       cal_err
);

    localparam logic [2:0] RESET_CODE = 3'd4;
    localparam logic [3:0] BIAS_CYCLES = 4'd8;

    typedef enum logic [1:0] {
        IDLE  = 2'd0,
        BIAS  = 2'd1,
        SWEEP = 2'd2,
        APPLY = 2'd3
    } state_t;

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
    function automatic logic [3:0] pick_code(input logic [7:0] pass);
        logic [3:0] run_start, run_length, best_start, best_length;
        run_start = '0;
        run_length = '0;
        best_start = '0;
        best_length = '0;
        for (int code = 0; code < 8; code++) begin
            if (pass[code]) begin
                if (run_length == 0)
                    run_start = 4'(code);
                run_length = run_length + 1'b1;
                if (run_length > best_length) begin
                    best_length = run_length;
                    best_start = run_start;
                end
            end else begin
                run_length = '0;
            end
        end
        pick_code = best_start + ((best_length - 1'b1) >> 1);
    endfunction

    state_t state;
    logic [3:0] step;
    logic [1:0] phase;
    logic [7:0] pass;
    logic [2:0] kept;

    wire [3:0] centre = pick_code(pass);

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
            cal_done <= 1'b0;
            cal_err <= 1'b0;
        end else if (state != IDLE && tx_on) begin
            // abort
            state <= IDLE;
            trim <= kept;
            bias_en <= 1'b0;
            cmp_clk <= 1'b0;
            cal_err <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    bias_en <= 1'b0;
                    cmp_clk <= 1'b0;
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

                BIAS: begin
                    if (step == BIAS_CYCLES - 1'b1) begin
                        state <= SWEEP;
                        step <= '0;
                        phase <= '0;
                        pass <= '0;
                        trim <= '0;
                    end else begin
                        step <= step + 1'b1;
                    end
                end

                // Each code takes three cycles: two to settle, then cmp_clk high for
                // one. The synchronised decision of a code is read in the second
                // cycle of the next code, so a ninth step only drains the last one.
                SWEEP: begin
                    case (phase)
                        2'd0: phase <= 2'd1;
                        2'd1: begin
                            if (step != 0)
                                pass[step[2:0] - 1'b1] <= ~cmp_fail;
                            if (step[3]) begin
                                state <= APPLY;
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

                APPLY: begin
                    state <= IDLE;
                    bias_en <= 1'b0;
                    if (pass == 8'h00 || pass == 8'hff) begin
                        trim <= kept;
                        cal_err <= 1'b1;
                    end else begin
                        trim <= centre[2:0];
                        kept <= centre[2:0];
                        cal_done <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
