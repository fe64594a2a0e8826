`timescale 1ns/1ps
// ILCM loop logic on clk_half without the register port: sequencer, frequency
// counter, band and fine searches, gating, DLL, FTL and loss of lock. Every
// output is a register, so the control lines into the analog blocks change once
// per clk_half cycle and never glitch.

module ilcm_core #(
    parameter int DECISION_LATENCY = 2
) (
    input  logic        clk_half,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        bb_a,
    input  logic        bb_b,
    input  logic        div64,
    input  logic [1:0]  start_state,
    input  logic [2:0]  start_phase,
    input  logic [4:0]  preset_coarse,
    input  logic [8:0]  preset_fine,
    input  logic [3:0]  preset_tap,
    input  logic [7:0]  preset_dcdl,
    input  logic [7:0]  tap_size,
    input  logic [3:0]  pw_code,
    input  logic [1:0]  gate_rate,
    input  logic        auto_relock,
    input  logic        track_off,
    input  logic [7:0]  fine_bound,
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
    output logic        rate_error,
    output logic [2:0]  state,
    output logic [8:0]  fine_code
);

    logic              reset;
    logic              idle;
    logic              load;
    logic              search;
    logic              realign;
    logic              band_start;
    logic              band_active;
    logic              band_done;
    logic              band_slow;
    logic [4:0]        band_code;
    logic              band_count_start;
    logic              fine_start;
    logic              fine_active;
    logic              fine_done;
    logic              fine_fail;
    logic              fine_set;
    logic              fine_band_up;
    logic              fine_band_down;
    logic [8:0]        fine_search_code;
    logic              align;
    logic              track;
    logic              injection_start;
    logic              post_blank;
    logic              period_end;
    logic              rate_change;
    logic [1:0]        rate;
    logic [1:0]        rate_request;
    logic              pw_change;
    logic              setting_change;
    logic              setting_waits;
    logic              ftl_valid;
    logic              ftl_fast;
    logic signed [2:0] dll_vote;
    logic              dll_aligned;
    logic              dll_rail;
    logic              dll_update;
    logic [7:0]        dll_same_updates;
    logic              dll_at_end;
    logic [7:0]        tap_step;
    logic [3:0]        ftl_reversals;
    logic              ftl_hold_start;
    logic              ftl_tracking_start;
    logic [9:0]        count;
    logic              count_done;
    logic              loss;

    reset_sync synchroniser (
        .clk   (clk_half),
        .rst_n (rst_n),
        .reset (reset)
    );

    sequencer control (
        .clk                (clk_half),
        .reset              (reset),
        .enable             (enable),
        .start_state        (start_state),
        .auto_relock        (auto_relock),
        .band_done          (band_done),
        .fine_done          (fine_done),
        .fine_fail          (fine_fail),
        .dll_aligned        (dll_aligned),
        .dll_rail           (dll_rail),
        .setting_change     (setting_change),
        .setting_waits      (setting_waits),
        .loss               (loss),
        .state              (state),
        .idle               (idle),
        .load               (load),
        .search             (search),
        .realign            (realign),
        .band_start         (band_start),
        .band_active        (band_active),
        .fine_start         (fine_start),
        .fine_active        (fine_active),
        .align              (align),
        .track              (track),
        .injection_start    (injection_start),
        .ftl_hold_start     (ftl_hold_start),
        .ftl_tracking_start (ftl_tracking_start),
        .inj_en             (inj_en),
        .cal_fail           (cal_fail)
    );

    // Setting changes. The core refuses the undefined gating code 3 and keeps its
    // rate, for benches that drive the core without the register port.
    assign rate_request = (gate_rate == 2'd3) ? rate : gate_rate;
    assign pw_change = (pw_code != pw);
    assign setting_change = pw_change || rate_change;
    assign setting_waits = pw_change || (rate_request != rate);

    // Frequency count, restarted for each BAND step, for FINE and its band moves,
    // and in short windows from the start of injection on
    freq_counter counter (
        .clk       (clk_half),
        .reset     (reset),
        .rst_n     (rst_n),
        .div64     (div64),
        .start     (band_count_start || fine_start || fine_band_up || fine_band_down || injection_start),
        .injecting (inj_en),
        .count     (count),
        .done      (count_done)
    );

    band_search band (
        .clk         (clk_half),
        .reset       (reset),
        .start       (band_start),
        .count       (count),
        .count_done  (count_done && band_active),
        .code        (band_code),
        .count_start (band_count_start),
        .done        (band_done),
        .slow        (band_slow)
    );

    fine_search fine (
        .clk         (clk_half),
        .reset       (reset),
        .start       (fine_start),
        .start_up    (band_slow),
        .start_code  (fine_code),
        .coarse_low  (coarse == 5'd0),
        .coarse_high (coarse == 5'd31),
        .bb_a        (bb_a),
        .bb_b        (bb_b),
        .bound       (fine_bound),
        .count       (count),
        .count_done  (count_done && fine_active),
        .code        (fine_search_code),
        .set         (fine_set),
        .band_up     (fine_band_up),
        .band_down   (fine_band_down),
        .done        (fine_done),
        .fail        (fine_fail)
    );

    gating_pattern #(
        .LATENCY (DECISION_LATENCY)
    ) gating (
        .clk         (clk_half),
        .reset       (reset),
        .active      (inj_en),
        .start       (injection_start),
        .start_phase (start_phase),
        .gate_rate   (rate_request),
        .hold        (align && !dll_aligned),
        .blank       (blank),
        .post_blank  (post_blank),
        .period_end  (period_end),
        .rate_change (rate_change),
        .rate        (rate)
    );

    decision_split split (
        .bb_a        (bb_a),
        .bb_b        (bb_b),
        .post_blank  (post_blank),
        .ftl_valid   (ftl_valid),
        .ftl_fast    (ftl_fast),
        .dll_vote    (dll_vote)
    );

    dll_control dll (
        .clk          (clk_half),
        .reset        (reset),
        .idle         (idle),
        .load         (load),
        .search       (search),
        .realign      (realign),
        .preset_tap   (preset_tap),
        .preset_fine  (preset_dcdl),
        .align        (align),
        .track        (track),
        .period_end   (period_end),
        .vote         (dll_vote),
        .tap_size     (tap_size),
        .tap          (tap),
        .fine         (dcdl_fine),
        .aligned      (dll_aligned),
        .rail         (dll_rail),
        .update       (dll_update),
        .same_updates (dll_same_updates),
        .at_end       (dll_at_end),
        .tap_step     (tap_step)
    );

    ftl_control #(
        .LATENCY (DECISION_LATENCY)
    ) ftl (
        .clk            (clk_half),
        .reset          (reset),
        .idle           (idle),
        .load           (load && !search),
        .preset_code    (preset_fine),
        .set            (fine_set),
        .set_code       (fine_search_code),
        .track          (track),
        .hold_start     (ftl_hold_start),
        .tracking_start (ftl_tracking_start),
        .freeze         (track_off),
        .valid          (ftl_valid),
        .fast           (ftl_fast),
        .rate           (rate),
        .period_end     (period_end),
        .code           (fine_code),
        .fine_t         (fine_t),
        .fine_b         (fine_b),
        .reversals      (ftl_reversals)
    );

    lock_monitor monitor (
        .clk           (clk_half),
        .reset         (reset),
        .injecting     (inj_en),
        .track         (track),
        .update        (dll_update),
        .same_updates  (dll_same_updates),
        .dcdl_at_end   (dll_at_end),
        .fine_at_rail  (fine_code == 9'd0 || fine_code == 9'd511),
        .ftl_reversals (ftl_reversals),
        .count_done    (count_done),
        .count         (count),
        .loss          (loss),
        .locked        (locked)
    );

    // Each loss of lock is a one-cycle pulse
    assign lost_lock = loss;

    // Coarse band and pulse width registers. A pulse width written during ALIGN
    // waits for the DLL to align, so it is applied with a realignment.
    always_ff @(posedge clk_half) begin
        if (reset || (idle && !load) || (load && !search))
            coarse <= preset_coarse;
        else if (band_active)
            coarse <= band_code;
        else if (fine_active && fine_band_up)
            coarse <= coarse - 5'd1;
        else if (fine_active && fine_band_down)
            coarse <= coarse + 5'd1;

        if (reset) begin
            pw <= '0;
            rate_error <= 1'b0;
        end else begin
            if (!align || realign)
                pw <= pw_code;
            rate_error <= (gate_rate == 2'd3);
        end
    end

endmodule
