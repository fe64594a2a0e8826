`timescale 1ns/1ps
// BAND: binary search of the coarse code by count, with the fine code at its
// preset. A coarse bit adds capacitance, so a trial bit is kept while the DCO
// still counts at least TARGET div64 edges in a window, and the search ends on
// the largest code that is not slow. Each step waits SETTLE cycles for the tank
// and the counter's synchroniser before its window starts.

module band_search #(
    parameter int TARGET = 256,
    parameter int SETTLE = 8
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic [9:0] count,
    input  logic       count_done,
    output logic [4:0] code,
    output logic       count_start,
    output logic       done,
    output logic       slow
);

    logic [2:0] bit_index;
    logic [3:0] wait_cycles;
    logic       waiting;
    logic       active;
    logic       fast;

    assign fast = (int'(count) >= TARGET);
    assign count_start = active && waiting && (wait_cycles == 4'(SETTLE - 1));

    always_ff @(posedge clk) begin
        if (reset) begin
            code <= '0;
            bit_index <= '0;
            wait_cycles <= '0;
            waiting <= 1'b0;
            active <= 1'b0;
            done <= 1'b0;
            slow <= 1'b0;
        end else if (start) begin
            code <= 5'b10000;
            bit_index <= 3'd4;
            wait_cycles <= '0;
            waiting <= 1'b1;
            active <= 1'b1;
            done <= 1'b0;
            slow <= 1'b0;
        end else if (active) begin
            if (waiting) begin
                wait_cycles <= wait_cycles + 4'd1;
                if (count_start)
                    waiting <= 1'b0;
            end else if (count_done) begin
                // Keep the trial bit only if the DCO is not slow with it
                if (!fast)
                    code[bit_index] <= 1'b0;
                if (bit_index == 0) begin
                    active <= 1'b0;
                    done <= 1'b1;
                    slow <= !fast && (code == 5'b00001);
                end else begin
                    code[bit_index - 1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                    wait_cycles <= '0;
                    waiting <= 1'b1;
                end
            end
        end
    end

endmodule
