`timescale 1ns/1ps

// Trim calibration for the receive-mode ring. A rising edge of cal_start (with
// tx_en low) turns the bias on, fires the comparator once to auto-zero it, checks
// for the tone with the sense tap grounded, and then decides codes 0 to 7 in turn.
// Every decision is counted: the comparator fires until one side leads by the lead
// or the cap is reached, and a cap without a lead decides fail. The centre of the
// longest passing run is applied (lowest run on a tie), and an even run is settled
// by counted pair comparisons of its two middle codes. No tone, a refusal, an
// abort, all-pass and no-pass raise cal_err and keep the code applied before.

module cal_fsm #(
    parameter int BIAS_CYCLES = 8,
    // codes and pair comparisons, sized by the logic bench's yield mode
    parameter int LEAD = 2,
    parameter int CAP = 5,
    // tone check, sized by arbmeas/tone_check.py; caps up to 31
    parameter int CHECK_LEAD = 5,
    parameter int CHECK_CAP = 31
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
    logic [2:0] code;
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

    // vote count
    // lead counts fails up and passes down over the firings read so far at the
    // current decision. A decision ends when either side leads by its lead or the
    // firings reach the cap, and it passes only when the passes lead.
    logic [4:0] fires;
    logic signed [5:0] lead;

    wire check_votes = state == CHECK;
    wire signed [5:0] lead_limit = check_votes ? 6'(CHECK_LEAD) : 6'(LEAD);
    wire [4:0] cap_limit = check_votes ? 5'(CHECK_CAP) : 5'(CAP);
    wire signed [5:0] lead_next = cmp_fail ? lead + 6'sd1 : lead - 6'sd1;
    wire vote_passes = lead_next <= -lead_limit;
    wire vote_ends = vote_passes || lead_next >= lead_limit || fires + 1'b1 == cap_limit;
    wire signed [5:0] lead_size = lead < 0 ? -lead : lead;
    // the firing in flight can end the decision
    wire last_may_end = fires + 1'b1 == cap_limit || lead_size + 6'sd1 >= lead_limit;

    // longest passing run
    logic [3:0] run_start, run_length;

    always_comb begin
        logic [3:0] start, length;
        start = '0;
        length = '0;
        run_start = '0;
        run_length = '0;
        for (int index = 0; index < 8; index++) begin
            if (pass[index]) begin
                if (length == 0)
                    start = 4'(index);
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
    // After a failing code the codes above it can only win with a longer run.
    wire [3:0] codes_left = 4'd7 - {1'b0, code};
    wire sweep_over = code == 3'd7 || (!vote_passes && codes_left <= run_length);

    task automatic finish(input logic failed, input logic [2:0] applied);
        state <= IDLE;
        bias_en <= 1'b0;
        cmp_clk <= 1'b0;
        tone_chk <= 1'b0;
        az_live <= 1'b0;
        if (failed) begin
            trim <= kept;
            cal_err <= 1'b1;
        end else begin
            trim <= applied;
            kept <= applied;
            cal_done <= 1'b1;
        end
    endtask

    task automatic count_vote();
        fires <= fires + 1'b1;
        lead <= lead_next;
    endtask

    task automatic clear_votes();
        fires <= '0;
        lead <= '0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= '0;
            code <= '0;
            pass <= '0;
            fires <= '0;
            lead <= '0;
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
                        clear_votes();
                    end
                end

                // Tone check. tone_chk stays high between firings, since the step
                // and the tap ground follow it only while azc is open. Once a firing
                // can end the check, tone_chk falls under its auto-zero and cmp_clk
                // stays high a cycle longer, so the auto-zero ahead of code 0 holds
                // no part of the step. If that firing does not end the check,
                // tone_chk rises again and two cycles settle the taps. No code is
                // applied before the check passes.
                CHECK: begin
                    step <= step + 1'b1;
                    case (step)
                        4'd0: tone_chk <= 1'b1;
                        4'd1: ;
                        4'd2: cmp_clk <= 1'b1;
                        4'd3: begin
                            if (last_may_end)
                                tone_chk <= 1'b0;
                            else
                                cmp_clk <= 1'b0;
                        end
                        4'd4: cmp_clk <= 1'b0;
                        4'd5: begin
                            if (vote_ends) begin
                                if (vote_passes) begin
                                    state <= SWEEP;
                                    step <= 4'd4;
                                    code <= '0;
                                    pass <= '0;
                                    trim <= '0;
                                    clear_votes();
                                end else begin
                                    finish(1'b1, kept);
                                end
                            end else begin
                                count_vote();
                                if (tone_chk) begin
                                    cmp_clk <= 1'b1;
                                    step <= 4'd3;
                                end else begin
                                    tone_chk <= 1'b1;
                                    step <= 4'd1;
                                end
                            end
                        end
                        default: finish(1'b1, kept);
                    endcase
                end

                // Sweep: a firing every three cycles, cmp_clk high for one, and its
                // synchronised decision read as the next one would fire. When a
                // firing can end the code, the next code is applied under its
                // auto-zero so that it has settled by the read. If the decision goes
                // on, the code is applied again and fires two cycles later.
                SWEEP: begin
                    step <= step + 1'b1;
                    case (step)
                        4'd0: cmp_clk <= 1'b1;
                        4'd1: begin
                            cmp_clk <= 1'b0;
                            if (last_may_end && code != 3'd7)
                                trim <= code + 1'b1;
                        end
                        4'd2: ;
                        4'd3: begin
                            if (vote_ends) begin
                                pass[code] <= vote_passes;
                                clear_votes();
                                if (sweep_over) begin
                                    state <= DECIDE;
                                end else begin
                                    code <= code + 1'b1;
                                    cmp_clk <= 1'b1;
                                    step <= 4'd1;
                                end
                            end else begin
                                count_vote();
                                if (trim == code) begin
                                    cmp_clk <= 1'b1;
                                    step <= 4'd1;
                                end else begin
                                    trim <= code;
                                end
                            end
                        end
                        4'd4: step <= '0;
                        default: finish(1'b1, kept);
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

                // Even run, one vote: auto-zero with the taps live at the lower
                // middle code, then decide at the upper one, where a fail means that
                // the upper code leaks more. The trim and az_live change a cycle
                // after each auto-zero ends, so the stored level never sees the upper
                // code and the decision's own auto-zero never sees the live taps.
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
                        4'd7: begin
                            if (!last_may_end) begin
                                az_live <= 1'b1;
                                trim <= middle[2:0];
                            end
                        end
                        4'd8: begin
                            if (vote_ends) begin
                                finish(1'b0, vote_passes ? middle[2:0] + 1'b1 : middle[2:0]);
                            end else begin
                                count_vote();
                                if (az_live) begin
                                    step <= 4'd1;
                                end else begin
                                    az_live <= 1'b1;
                                    trim <= middle[2:0];
                                    step <= 4'd0;
                                end
                            end
                        end
                        default: finish(1'b1, kept);
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
