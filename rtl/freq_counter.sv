`timescale 1ns/1ps
// Frequency counter: counts div64 edges in its own clock domain and hands the
// count across to clk_half in Gray code. A window of WINDOW clk_half cycles
// (SHORT_WINDOW while injecting is high) starts on start and restarts by itself, so
// done pulses once a window with the number of div64 edges in count (256 at
// exactly 32 f_ref). Windows follow on one another with no gap, so their counts
// add up to the whole count since start.

module freq_counter #(
    parameter int WINDOW = 256,
    parameter int SHORT_WINDOW = 16
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       rst_n,
    input  logic       div64,
    input  logic       start,
    input  logic       injecting,
    output logic [9:0] count,
    output logic       done
);

    logic       div_reset;
    logic [9:0] div_binary;
    logic [9:0] div_gray;
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic [9:0] now;
    logic [9:0] base;
    logic [8:0] cycles;
    logic       running;
    logic [8:0] last_cycle;

    // div64 domain
    reset_sync div_synchroniser (
        .clk   (div64),
        .rst_n (rst_n),
        .reset (div_reset)
    );

    always_ff @(posedge div64 or posedge div_reset) begin
        if (div_reset) begin
            div_binary <= '0;
            div_gray <= '0;
        end else begin
            div_binary <= div_binary + 10'd1;
            div_gray <= div_binary ^ (div_binary >> 1);
        end
    end

    // Gray code into clk_half, two flops
    always_ff @(posedge clk) begin
        if (reset) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar k = 0; k < 10; k++) begin : gray_to_binary
        assign now[k] = ^gray_sync[9:k];
    end

    // Window
    assign last_cycle = injecting ? 9'(SHORT_WINDOW - 1) : 9'(WINDOW - 1);

    always_ff @(posedge clk) begin
        if (reset) begin
            base <= '0;
            cycles <= '0;
            running <= 1'b0;
            count <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start || (running && cycles >= last_cycle)) begin
                base <= now;
                cycles <= '0;
                running <= 1'b1;
                if (!start) begin
                    count <= now - base;
                    done <= 1'b1;
                end
            end else if (running) begin
                cycles <= cycles + 9'd1;
            end
        end
    end

endmodule
