`timescale 1ns/1ps
// Steers the DCO fine code from the post-blank decisions in TRACK. A post-blank
// b = 1 means the DCO ran fast over the blanked interval, so the code goes down.
// The fast gear starts at FAST_STEP and halves the step at each reversal. Once the
// step is one LSB, the tracking gear sums the decisions and moves the code by one
// only when the sum reaches TRACK_VOTES of either sign, because the decision right
// after a move still sees the tank settling from the old code. A start straight
// into TRACK can skip the fast gear (tracking_start) or hold the FTL for
// HOLD_DECISIONS post-blank decisions while injection pulls the tank in, because
// the pull-in reads as frequency error. With freeze the code stays put while the
// decisions are still counted.

module ftl_control #(
    parameter int FAST_STEP = 4,
    parameter int TRACK_VOTES = 2,
    parameter int HOLD_DECISIONS = 8
) (
    input  logic        clk,
    input  logic        reset,
    input  logic        idle,
    input  logic        load,
    input  logic [8:0]  preset_code,
    input  logic        set,
    input  logic [8:0]  set_code,
    input  logic        track,
    input  logic        hold_start,
    input  logic        tracking_start,
    input  logic        freeze,
    input  logic        valid,
    input  logic        fast,
    output logic [8:0]  code,
    output logic [14:0] fine_t,
    output logic [4:0]  fine_b,
    output logic [3:0]  reversals
);

    localparam int CODE_MAX = 511;
    localparam int SUM_WIDTH = $clog2(TRACK_VOTES + 1) + 1;

    logic [2:0]                  step;
    logic [2:0]                  next_step;
    logic                        moved;
    logic                        last_fast;
    logic                        reversal;
    logic                        tracking;
    logic signed [SUM_WIDTH-1:0] vote_sum;
    logic signed [SUM_WIDTH-1:0] next_sum;
    logic                        vote_full;
    logic [2:0]                  move;
    logic [8:0]                  next_code;
    logic [14:0]                 next_t;
    logic [4:0]                  next_b;
    logic [3:0]                  held;
    logic                        holding;
    logic                        acting;

    assign holding = (held != 4'(HOLD_DECISIONS));
    assign acting = valid && !holding;
    assign reversal = moved && (fast != last_fast);
    assign next_step = (reversal && step > 1) ? step >> 1 : step;

    // Tracking gear vote
    assign tracking = (step == 3'd1);
    assign next_sum = fast ? vote_sum + 2'sd1 : vote_sum - 2'sd1;
    assign vote_full = (int'(next_sum) >= TRACK_VOTES) || (int'(next_sum) <= -TRACK_VOTES);

    always_comb begin
        move = '0;
        if (track && acting && !freeze)
            move = tracking ? {2'b00, vote_full} : next_step;
    end

    always_comb begin
        next_code = code;
        if (reset || idle || load)
            next_code = preset_code;
        else if (set)
            next_code = set_code;
        else if (fast)
            next_code = (code < 9'(move)) ? 9'd0 : code - 9'(move);
        else
            next_code = (int'(code) + int'(move) > CODE_MAX) ? 9'(CODE_MAX) : code + 9'(move);
    end

    // Decode the next code and register the lines with it, so the bank never sees a decoder glitch
    fine_decoder decoder (
        .code   (next_code),
        .fine_t (next_t),
        .fine_b (next_b)
    );

    always_ff @(posedge clk) begin
        code <= next_code;
        fine_t <= next_t;
        fine_b <= next_b;

        if (reset)
            held <= 4'(HOLD_DECISIONS);
        else if (hold_start)
            held <= '0;
        else if (track && valid && holding)
            held <= held + 4'd1;
        else if (load)
            held <= 4'(HOLD_DECISIONS);

        if (reset || load || !track) begin
            step <= tracking_start ? 3'd1 : 3'(FAST_STEP);
            moved <= 1'b0;
            last_fast <= 1'b0;
            vote_sum <= '0;
            reversals <= '0;
        end else if (acting) begin
            step <= next_step;
            moved <= 1'b1;
            last_fast <= fast;
            if (tracking)
                vote_sum <= vote_full ? '0 : next_sum;
            if (reversal && reversals != 4'hf)
                reversals <= reversals + 4'd1;
        end
    end

endmodule
