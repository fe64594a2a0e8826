`timescale 1ns/1ps
// Lock flag and loss of lock. From the start of injection the counter runs short
// windows, whose summed count is exact in injection lock, so the sum keeps to two
// neighbouring values and a step to a third restarts the count watch. locked
// rises in TRACK after QUALIFY_WINDOWS windows in a row within one count and
// with a steady DLL, once the watch has run QUALIFY_SPAN windows and the FTL has
// reversed LOCK_REVERSALS times, and it holds until a loss or until TRACK is
// left. A loss is a one-cycle pulse: more than RUN_LIMIT DLL updates of one sign
// in a row, a code at a rail for RAIL_UPDATES updates, or a count error over
// COUNT_ERROR in one window or summed since TRACK began.

module lock_monitor #(
    parameter int RUN_LIMIT = 128,
    parameter int RAIL_UPDATES = 64,
    parameter int WINDOW = 16,
    parameter int COUNT_ERROR = 2,
    parameter int QUALIFY_WINDOWS = 4,
    parameter int QUALIFY_SPAN = 24,
    parameter int STEADY_UPDATES = 4,
    parameter int LOCK_REVERSALS = 8
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       injecting,
    input  logic       track,
    input  logic       update,
    input  logic [7:0] same_updates,
    input  logic       dcdl_at_end,
    input  logic       fine_at_rail,
    input  logic [3:0] ftl_reversals,
    input  logic       count_done,
    input  logic [9:0] count,
    output logic       loss,
    output logic       locked
);

    logic [6:0]        pinned;
    logic signed [7:0] count_error;
    logic signed [7:0] drift;
    logic signed [7:0] lowest;
    logic signed [7:0] highest;
    logic signed [7:0] window_error;
    logic signed [7:0] next_error;
    logic signed [7:0] next_drift;
    logic signed [7:0] next_lowest;
    logic signed [7:0] next_highest;
    logic [4:0]        watched;
    logic [2:0]        good_windows;
    logic              unsteady;
    logic              count_bad;
    logic              count_step;
    logic              window_good;
    logic              update_loss;
    logic              count_loss;
    logic              lose;
    logic              qualified;
    logic              dll_seen;
    logic              dll_steady;

    // Count error of one window, clipped so the sum cannot wrap
    assign window_error = (int'(count) > WINDOW + 31) ? 8'sd31
                        : (int'(count) < WINDOW - 31) ? -8'sd31
                        : 8'(int'(count) - WINDOW);
    assign next_error = count_error + window_error;
    assign next_drift = (drift + window_error > 8'sd63) ? 8'sd63
                      : (drift + window_error < -8'sd63) ? -8'sd63
                      : drift + window_error;
    assign next_lowest = (next_drift < lowest) ? next_drift : lowest;
    assign next_highest = (next_drift > highest) ? next_drift : highest;
    assign count_bad = (int'(next_error) > COUNT_ERROR) || (int'(next_error) < -COUNT_ERROR)
                       || (int'(window_error) > COUNT_ERROR) || (int'(window_error) < -COUNT_ERROR);
    assign count_step = (int'(next_highest) - int'(next_lowest) > 1);
    // The DLL is steady once it has updated in TRACK and its updates do not keep one sign
    assign dll_steady = dll_seen && int'(same_updates) <= STEADY_UPDATES;
    assign window_good = (int'(window_error) <= 1) && (int'(window_error) >= -1) && !count_step
                         && !unsteady && dll_steady;

    // Losses found at this edge
    assign update_loss = update && (int'(same_updates) > RUN_LIMIT
                                    || ((dcdl_at_end || fine_at_rail) && int'(pinned) + 1 >= RAIL_UPDATES));
    assign count_loss = count_done && count_bad;
    assign lose = track && (update_loss || count_loss);
    assign qualified = int'(good_windows) + 1 >= QUALIFY_WINDOWS && int'(watched) + 1 >= QUALIFY_SPAN
                       && int'(ftl_reversals) >= LOCK_REVERSALS;

    always_ff @(posedge clk) begin
        if (reset || !injecting) begin
            pinned <= '0;
            count_error <= '0;
            drift <= '0;
            lowest <= '0;
            highest <= '0;
            watched <= '0;
            good_windows <= '0;
            unsteady <= 1'b0;
            loss <= 1'b0;
            locked <= 1'b0;
            dll_seen <= 1'b0;
        end else begin
            loss <= lose;
            dll_seen <= track && (dll_seen || update);

            // Rail watch and summed count error, both in TRACK only
            if (!track) begin
                pinned <= '0;
                count_error <= '0;
            end else begin
                if (update)
                    pinned <= (dcdl_at_end || fine_at_rail) ? ((pinned == 7'h7f) ? pinned : pinned + 7'd1) : '0;
                if (count_done)
                    count_error <= count_bad ? '0 : next_error;
            end

            // Count watch from the start of injection; a step to a third value or a
            // count loss starts it again
            if (count_done) begin
                if ((track && count_bad) || count_step) begin
                    drift <= '0;
                    lowest <= '0;
                    highest <= '0;
                    watched <= '0;
                end else begin
                    drift <= next_drift;
                    lowest <= next_lowest;
                    highest <= next_highest;
                    watched <= (int'(watched) + 1 >= QUALIFY_SPAN) ? watched : watched + 5'd1;
                end
            end

            // Qualification, from scratch after every loss and outside TRACK
            if (!track || lose) begin
                good_windows <= '0;
                unsteady <= 1'b0;
                locked <= 1'b0;
            end else if (count_done) begin
                unsteady <= 1'b0;
                if (!window_good)
                    good_windows <= '0;
                else if (int'(good_windows) + 1 < QUALIFY_WINDOWS)
                    good_windows <= good_windows + 3'd1;
                if (window_good && qualified)
                    locked <= 1'b1;
            end else begin
                unsteady <= unsteady || !dll_steady;
            end
        end
    end

endmodule
