`timescale 1ns/1ps
// BBPD pair handling: sorts each clk_half cycle's two decisions between the loops.
// bb_a is the decision of the edge at which clk_half last rose and bb_b that of
// the next edge. Post-blank edges always fall on a clk_half rising edge, so the
// FTL takes bb_a when post_blank is set and the DLL takes every other decision.
// The DLL vote counts +1 for each b = 1 (more delay) and -1 for each b = 0.

module decision_split (
    input  logic              bb_a,
    input  logic              bb_b,
    input  logic              post_blank,
    output logic              ftl_valid,
    output logic              ftl_fast,
    output logic signed [2:0] dll_vote
);

    logic signed [2:0] vote_a;
    logic signed [2:0] vote_b;

    assign ftl_valid = post_blank;
    assign ftl_fast = bb_a;

    assign vote_a = post_blank ? 3'sd0 : (bb_a ? 3'sd1 : -3'sd1);
    assign vote_b = bb_b ? 3'sd1 : -3'sd1;
    assign dll_vote = vote_a + vote_b;

endmodule
