`timescale 1ns/1ps
// ILCM logic top: the loop core behind the 3-wire serial register port

module ilcm_logic #(
    parameter int DECISION_LATENCY = 2
) (
    input  logic        clk_half,
    input  logic        rst_n,
    input  logic        bb_a,
    input  logic        bb_b,
    input  logic        div64,
    input  logic        ser_sel_n,
    input  logic        ser_clk,
    input  logic        ser_in,
    output logic        ser_out,
    output logic        ser_out_en,
    output logic [4:0]  coarse,
    output logic [14:0] fine_t,
    output logic [4:0]  fine_b,
    output logic [3:0]  tap,
    output logic [7:0]  dcdl_fine,
    output logic [3:0]  pw,
    output logic        blank,
    output logic        inj_en,
    output logic        locked,
    output logic        lost_lock,
    output logic        cal_fail,
    output logic        rate_error
);

    logic       reset;
    logic       enable;
    logic       auto_relock;
    logic       track_off;
    logic [1:0] start_state;
    logic [2:0] start_phase;
    logic [4:0] preset_coarse;
    logic [8:0] preset_fine;
    logic [3:0] preset_tap;
    logic [7:0] preset_dcdl;
    logic [7:0] tap_size;
    logic [3:0] pw_code;
    logic [1:0] gate_rate;
    logic [7:0] fine_bound;
    logic [2:0] state;
    logic [8:0] fine_code;
    logic       loss;
    logic       core_rate_error;

    reset_sync synchroniser (
        .clk   (clk_half),
        .rst_n (rst_n),
        .reset (reset)
    );

    // The port keeps the sticky status bits: lost_lock from every one-cycle loss
    // of lock, rate_error from its own refusals and the core's
    register_port registers (
        .clk           (clk_half),
        .reset         (reset),
        .loss          (loss),
        .core_refused  (core_rate_error),
        .lost_lock     (lost_lock),
        .rate_refused  (rate_error),
        .*
    );

    ilcm_core #(
        .DECISION_LATENCY (DECISION_LATENCY)
    ) core (
        .lost_lock  (loss),
        .rate_error (core_rate_error),
        .*
    );

endmodule
