`timescale 1ns/1ps
// Loss of lock in TRACK, judged once per DLL update: more than RUN_LIMIT updates
// in a row of one sign, a DCDL or DCO fine code held at a rail for RAIL_UPDATES
// updates, or a count error over COUNT_ERROR, in one window or summed over every
// window since TRACK began. In lock the sum stays within one count, while a
// slipping DCO adds to it at any offset.
// Single decisions are not counted, because a supply ramp holds them at one
// sign for far longer than any lock-range excursion.

module lock_monitor #(
    parameter int RUN_LIMIT = 128,
    parameter int RAIL_UPDATES = 64,
    parameter int TARGET = 256,
    parameter int COUNT_ERROR = 2
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       track,
    input  logic       update,
    input  logic [7:0] same_updates,
    input  logic       dcdl_at_end,
    input  logic       fine_at_rail,
    input  logic       count_done,
    input  logic [9:0] count,
    output logic       loss
);

    logic [6:0]        pinned;
    logic signed [7:0] count_error;
    logic signed [7:0] next_error;
    logic              count_bad;

    logic signed [7:0] window_error;

    // A gross count error is clipped, so the sum cannot wrap
    assign window_error = (int'(count) > TARGET + 63) ? 8'sd63
                        : (int'(count) < TARGET - 63) ? -8'sd63
                        : 8'(int'(count) - TARGET);
    assign next_error = count_error + window_error;
    assign count_bad = (int'(next_error) > COUNT_ERROR) || (int'(next_error) < -COUNT_ERROR)
                       || (int'(window_error) > COUNT_ERROR) || (int'(window_error) < -COUNT_ERROR);

    always_ff @(posedge clk) begin
        if (reset || !track) begin
            pinned <= '0;
            count_error <= '0;
            loss <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (update) begin
                if (dcdl_at_end || fine_at_rail)
                    pinned <= (pinned == 7'h7f) ? pinned : pinned + 7'd1;
                else
                    pinned <= '0;
                if (int'(same_updates) > RUN_LIMIT
                    || ((dcdl_at_end || fine_at_rail) && int'(pinned) + 1 >= RAIL_UPDATES))
                    loss <= 1'b1;
            end
            if (count_done) begin
                count_error <= count_bad ? '0 : next_error;
                if (count_bad)
                    loss <= 1'b1;
            end
        end
    end

endmodule
