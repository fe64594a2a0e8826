`timescale 1ns/1ps
// Steers the DCO fine code from the post-blank decisions in TRACK. A b = 1 means the
// DCO ran fast over the blanked interval, so the accumulator, which carries
// FRACTION_BITS below the fine LSB, goes down. Its step starts at FAST_STEP LSB and
// halves at each reversal down to TRACK_STEP fractional LSBs, doubled for each slower
// gating rate so the gain per microsecond stays the same. A realignment or a hand-over
// (tracking_start) starts at that tracking step. A first-order delta-sigma, clocked
// once per gating period, dithers the code lines between the two codes around the
// accumulator.

module ftl_control #(
    parameter int FAST_STEP = 4,
    parameter int HOLD_DECISIONS = 8,
    parameter int FRACTION_BITS = 6,
    parameter int TRACK_STEP = 2,
    parameter int LATENCY = 2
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
    input  logic [1:0]  rate,
    input  logic        period_end,
    output logic [8:0]  code,
    output logic [14:0] fine_t,
    output logic [4:0]  fine_b,
    output logic [3:0]  reversals
);

    localparam int F = FRACTION_BITS;
    localparam int ACC_WIDTH = 9 + F;
    localparam int ACC_MAX = 511 << F;
    localparam int ONE = 1 << F;
    localparam int STEP_WIDTH = $clog2(FAST_STEP * ONE) + 1;

    logic [ACC_WIDTH-1:0]  accumulator;
    logic [ACC_WIDTH-1:0]  next_accumulator;
    logic [F-1:0]          residue;
    logic [F-1:0]          next_residue;
    logic [F-1:0]          sum;
    logic [ACC_WIDTH:0]    total;
    logic [STEP_WIDTH-1:0] step;
    logic [STEP_WIDTH-1:0] next_step;
    logic [STEP_WIDTH-1:0] track_step;
    logic [STEP_WIDTH-1:0] start_step;
    logic                  moved;
    logic                  last_fast;
    logic                  reversal;
    logic                  heard;
    logic                  last_heard;
    logic [1:0]            in_flight;
    logic [3:0]            held;
    logic                  holding;
    logic                  acting;
    logic                  moving;
    logic [9:0]            whole;
    logic [8:0]            next_code;
    logic [14:0]           next_t;
    logic [4:0]            next_b;

    // Gears
    assign track_step = STEP_WIDTH'(TRACK_STEP << rate);
    assign start_step = tracking_start ? track_step : STEP_WIDTH'(FAST_STEP * ONE);
    assign holding = (held != 4'(HOLD_DECISIONS));
    assign acting = valid && !holding && in_flight == '0;
    assign reversal = moved && (fast != last_fast);
    assign heard = valid && !holding;
    assign next_step = (reversal && step > track_step) ? ((step >> 1) > track_step ? step >> 1 : track_step) : step;
    assign moving = track && acting && !freeze;

    always_comb begin
        next_accumulator = accumulator;
        if (reset || idle || load)
            next_accumulator = {preset_code, F'(0)};
        else if (set)
            next_accumulator = {set_code, F'(0)};
        else if (moving && fast)
            next_accumulator = (accumulator < ACC_WIDTH'(next_step)) ? '0 : accumulator - ACC_WIDTH'(next_step);
        else if (moving)
            next_accumulator = (int'(accumulator) + int'(next_step) > ACC_MAX) ? ACC_WIDTH'(ACC_MAX)
                                                                               : accumulator + ACC_WIDTH'(next_step);
    end

    // Delta-sigma, once per gating period
    // The code lines carry the accumulator plus the residue, rounded down, so they
    // follow every move of the accumulator at once and average to it over periods
    assign sum = residue + accumulator[F-1:0];

    always_comb begin
        next_residue = residue;
        if (reset || idle || load || set)
            next_residue = '0;
        else if (track && period_end && !freeze)
            next_residue = sum;
    end

    assign total = {1'b0, next_accumulator} + {(ACC_WIDTH + 1 - F)'(0), next_residue};
    assign whole = total[ACC_WIDTH:F];
    assign next_code = (whole > 10'd511) ? 9'd511 : whole[8:0];

    // Decode the next code and register the lines with it, so the bank never sees a decoder glitch
    fine_decoder decoder (
        .code   (next_code),
        .fine_t (next_t),
        .fine_b (next_b)
    );

    always_ff @(posedge clk) begin
        accumulator <= next_accumulator;
        residue <= next_residue;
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

        // A move of a whole LSB or more discards the decisions already in flight,
        // whose blanked intervals began before the new code reached the tank
        if (reset || load || !track)
            in_flight <= '0;
        else if (moving && next_step >= STEP_WIDTH'(ONE))
            in_flight <= 2'(LATENCY);
        else if (in_flight != '0)
            in_flight <= in_flight - 2'd1;

        if (reset || load || !track) begin
            step <= start_step;
            moved <= 1'b0;
            last_fast <= 1'b0;
        end else if (acting) begin
            step <= next_step;
            moved <= 1'b1;
            last_fast <= fast;
        end

        // The lock monitor counts reversals of every decision heard, discarded or not
        if (reset || load || !track) begin
            last_heard <= 1'b0;
            reversals <= '0;
        end else if (heard) begin
            last_heard <= fast;
            if (fast != last_heard && reversals != 4'hf)
                reversals <= reversals + 4'd1;
        end
    end

endmodule
