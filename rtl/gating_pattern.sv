`timescale 1ns/1ps
// Gating pattern: while injection is on, blank is high for the first clk_half
// cycle of every gating period of M/2 cycles, and the pulse generator drops the
// edge after the clk_half edge that registered it. The rate register takes a new
// gate_rate only at the end of a period, and not while hold is high.
// post_blank marks the cycle whose bb_a is the decision after the blanked edge.
// At the edge that starts injection the pattern is advanced by start_phase
// cycles, so a bench can continue the pattern of another run.

module gating_pattern #(
    parameter int LATENCY = 2
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       active,
    input  logic       start,
    input  logic [2:0] start_phase,
    input  logic [1:0] gate_rate,
    input  logic       hold,
    output logic       blank,
    output logic       post_blank,
    output logic       period_end,
    output logic       rate_change,
    output logic [1:0] rate
);

    localparam logic [1:0] RATE_DEFAULT = 2'd1;

    logic [1:0] count;
    logic [1:0] last_count;
    logic [LATENCY-1:0] history;
    logic [1:0] next_rate;
    logic [1:0] next_count;
    logic [1:0] phase_mask;

    // M = 2, 4, 8 edges is 1, 2, 4 clk_half cycles
    always_comb begin
        case (rate)
            2'd0:    last_count = 2'd0;
            2'd2:    last_count = 2'd3;
            default: last_count = 2'd1;
        endcase
    end

    assign period_end = (count == last_count);
    assign next_rate = (period_end && !hold) ? gate_rate : rate;
    assign next_count = period_end ? 2'd0 : count + 2'd1;
    assign rate_change = period_end && !hold && (gate_rate != rate);
    assign phase_mask = {next_rate == 2'd2, next_rate != 2'd0};
    assign blank = history[0];
    assign post_blank = history[LATENCY-1];

    always_ff @(posedge clk) begin
        if (reset) begin
            rate <= RATE_DEFAULT;
            count <= '0;
            history <= '0;
        end else begin
            rate <= next_rate;
            if (start)
                count <= (next_count + start_phase[1:0]) & phase_mask;
            else
                count <= next_count;

            // history[k] is blank as registered k cycles ago
            history <= {history[LATENCY-2:0], active && period_end};
        end
    end

endmodule
