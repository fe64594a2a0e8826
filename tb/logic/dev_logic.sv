`timescale 1ns/1ps
// ilcm_core with the first-cut port list, for the development decks under d_cosim.
// div64 is not wired in those decks, so it is held low and start_state 0 must not
// be used there (BAND would count nothing).

module dev_logic (
    input  logic        clk_half,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        bb_a,
    input  logic        bb_b,
    input  logic [1:0]  start_state,
    input  logic [4:0]  preset_coarse,
    input  logic [8:0]  preset_fine,
    input  logic [3:0]  preset_tap,
    input  logic [7:0]  preset_dcdl,
    input  logic [7:0]  tap_size,
    input  logic [3:0]  pw_code,
    input  logic [1:0]  gate_rate,
    output logic [4:0]  coarse,
    output logic [14:0] fine_t,
    output logic [4:0]  fine_b,
    output logic [3:0]  tap,
    output logic [7:0]  dcdl_fine,
    output logic [3:0]  pw,
    output logic        blank,
    output logic        inj_en,
    output logic        locked,
    output logic        cal_fail,
    output logic        rate_error,
    output logic [2:0]  state,
    output logic [8:0]  fine_code
);

    logic lost_lock;

    ilcm_core core (
        .div64       (1'b0),
        .start_phase (3'd0),
        .auto_relock (1'b0),
        .track_off   (1'b0),
        .fine_bound  (8'd156),
        .*
    );

endmodule
