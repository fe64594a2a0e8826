`timescale 1ns/1ps
// The loop logic as the loop bench runs it: ilcm_core, its power-up state, forced code offsets and a code log.

// d_cosim starts every output at 0 and sends the logic's first values a bridge delay later, so the bench
// compiles in the control lines' levels at the start as OUTPUT_POLARITY and inverts those lines in its
// bridges. The blocks then see the start codes from t = 0, including at the operating point.
`ifndef OUTPUT_POLARITY
`define OUTPUT_POLARITY 43'd0
`endif
module loop_logic (
    input  logic              clk_half,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              bb_a,
    input  logic              bb_b,
    input  logic              fast_start,
    input  logic [1:0]        start_state,
    input  logic [2:0]        start_phase,
    input  logic [4:0]        preset_coarse,
    input  logic [8:0]        preset_fine,
    input  logic [3:0]        preset_tap,
    input  logic [7:0]        preset_dcdl,
    input  logic [7:0]        tap_size,
    input  logic [3:0]        pw_code,
    input  logic [1:0]        gate_rate,
    input  logic signed [5:0] fine_offset,
    input  logic signed [6:0] dcdl_offset,
    output logic [4:0]        coarse,
    output logic [14:0]       fine_t,
    output logic [4:0]        fine_b,
    output logic [3:0]        tap,
    output logic [7:0]        dcdl_fine,
    output logic [3:0]        pw,
    output logic              blank,
    output logic              inj_en,
    output logic              locked,
    output logic [2:0]        state,
    output logic [8:0]        fine_code
);

    localparam int BURST_RESET = 2;
    localparam int BURST_RUN = 4;

    logic        burst;
    logic        core_clock;
    logic        core_rst_n;
    logic        core_rst_n_bench;
    logic [4:0]  core_coarse;
    logic [14:0] core_fine_t;
    logic [4:0]  core_fine_b;
    logic [3:0]  core_tap;
    logic [7:0]  core_dcdl_fine;
    logic [3:0]  core_pw;
    logic        core_blank;
    logic        core_inj_en;
    logic        lost_lock;
    logic        cal_fail;
    logic        rate_error;
    logic [14:0] preset_fine_t;
    logic [4:0]  preset_fine_b;
    logic [8:0]  forced_fine;
    logic [14:0] forced_fine_t;
    logic [4:0]  forced_fine_b;
    logic [7:0]  forced_dcdl;
    logic        holding;
    logic [4:0]  drive_coarse;
    logic [14:0] drive_fine_t;
    logic [4:0]  drive_fine_b;
    logic [3:0]  drive_tap;
    logic [7:0]  drive_dcdl_fine;
    logic [3:0]  drive_pw;
    logic        drive_blank;
    logic        drive_inj_en;

    // Power-up clock burst
    // A loop handed over in lock cannot wait the four or five clk_half cycles that reset and the start
    // take, because the tank would run free meanwhile. With fast_start the bench clocks the core twice
    // in reset and four times after it in the first nanosecond, before the first clk_half edge. The burst
    // toggles the clock twice a pulse, so it gives rising edges whichever level clk_half starts at.
    initial begin
        burst = 1'b0;
        core_rst_n = 1'b0;
        holding = 1'b1;
        #0.1;
        if (fast_start) begin
            repeat (BURST_RESET) begin
                burst = 1'b1; #0.05;
                burst = 1'b0; #0.05;
            end
            core_rst_n = 1'b1;
            repeat (BURST_RUN) begin
                burst = 1'b1; #0.05;
                burst = 1'b0; #0.05;
            end
            #0.1;
            holding = 1'b0;
            log_codes();
        end else begin
            holding = 1'b0;
        end
    end

    assign core_clock = clk_half ^ burst;

    assign core_rst_n_bench = fast_start ? core_rst_n : rst_n;

    ilcm_core logic_core (
        .clk_half    (core_clock),
        .rst_n       (core_rst_n_bench),
        .enable      (enable),
        .bb_a        (bb_a),
        .bb_b        (bb_b),
        .div64       (1'b0),
        .start_state (start_state),
        .start_phase (start_phase),
        .preset_coarse (preset_coarse),
        .preset_fine (preset_fine),
        .preset_tap  (preset_tap),
        .preset_dcdl (preset_dcdl),
        .tap_size    (tap_size),
        .pw_code     (pw_code),
        .gate_rate   (gate_rate),
        .auto_relock (1'b0),
        .track_off   (1'b0),
        .fine_bound  (8'd0),
        .coarse      (core_coarse),
        .fine_t      (core_fine_t),
        .fine_b      (core_fine_b),
        .tap         (core_tap),
        .dcdl_fine   (core_dcdl_fine),
        .pw          (core_pw),
        .blank       (core_blank),
        .inj_en      (core_inj_en),
        .locked      (locked),
        .lost_lock   (lost_lock),
        .cal_fail    (cal_fail),
        .rate_error  (rate_error),
        .state       (state),
        .fine_code   (fine_code)
    );

    fine_decoder preset_decoder (
        .code   (preset_fine),
        .fine_t (preset_fine_t),
        .fine_b (preset_fine_b)
    );

    // Forced offsets
    // The bench adds these to the codes that leave the logic, so the logic itself does not know of them
    // and its decisions show whether the loop pushes back.
    always_comb begin
        if (int'(fine_code) + int'(fine_offset) < 0)
            forced_fine = 9'd0;
        else if (int'(fine_code) + int'(fine_offset) > 511)
            forced_fine = 9'd511;
        else
            forced_fine = 9'(int'(fine_code) + int'(fine_offset));

        if (int'(core_dcdl_fine) + int'(dcdl_offset) < 0)
            forced_dcdl = 8'd0;
        else if (int'(core_dcdl_fine) + int'(dcdl_offset) > 255)
            forced_dcdl = 8'd255;
        else
            forced_dcdl = 8'(int'(core_dcdl_fine) + int'(dcdl_offset));
    end

    fine_decoder forced_decoder (
        .code   (forced_fine),
        .fine_t (forced_fine_t),
        .fine_b (forced_fine_b)
    );

    // Power-up state
    // The core's registers power up unknown and pass through their reset values in the burst, so until
    // the burst ends the bench drives the preset codes with injection on, as in TRACK, and no blank. A
    // bus still unknown after that takes its preset with injection off.
    always_comb begin
        drive_coarse = (holding || ^core_coarse === 1'bx) ? preset_coarse : core_coarse;
        drive_tap = (holding || ^core_tap === 1'bx) ? preset_tap : core_tap;
        drive_pw = (holding || ^core_pw === 1'bx) ? pw_code : core_pw;
        drive_blank = (holding || core_blank === 1'bx) ? 1'b0 : core_blank;
        drive_inj_en = holding ? 1'b1 : (core_inj_en === 1'bx) ? 1'b0 : core_inj_en;

        if (holding || ^core_fine_t === 1'bx || ^core_fine_b === 1'bx) begin
            drive_fine_t = preset_fine_t;
            drive_fine_b = preset_fine_b;
        end else if (fine_offset != 0) begin
            drive_fine_t = forced_fine_t;
            drive_fine_b = forced_fine_b;
        end else begin
            drive_fine_t = core_fine_t;
            drive_fine_b = core_fine_b;
        end

        if (holding || ^core_dcdl_fine === 1'bx)
            drive_dcdl_fine = preset_dcdl;
        else
            drive_dcdl_fine = forced_dcdl;
    end

    assign {coarse, fine_t, fine_b, tap, dcdl_fine, pw, blank, inj_en}
        = {drive_coarse, drive_fine_t, drive_fine_b, drive_tap, drive_dcdl_fine, drive_pw, drive_blank, drive_inj_en}
          ^ `OUTPUT_POLARITY;

    // Code log
    // time in ps, state, DCO fine code, tap, DCDL fine code, decisions, blank, lock flag, flushed each
    // line so a running deck can be followed
    integer log_file;

    initial log_file = $fopen("codes.log", "w");

    task automatic log_codes;
        $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", $rtoi($realtime * 1000.0), state, fine_code,
                  drive_tap, drive_dcdl_fine, bb_a, bb_b, drive_blank, locked);
        $fflush(log_file);
    endtask

    // A line after the power-up burst gives the codes in force before the first clk_half edge.
    always @(posedge clk_half)
        log_codes();

    // Line log
    // Every change of the driven lines, in the order of the output ports and before OUTPUT_POLARITY, so
    // the bench can check that no line it ties to a shared kit driver ever moved.
    logic [42:0] drive_lines;
    integer line_file;

    assign drive_lines = {drive_coarse, drive_fine_t, drive_fine_b, drive_tap, drive_dcdl_fine, drive_pw, drive_blank,
                          drive_inj_en};

    initial begin
        line_file = $fopen("lines.log", "w");
        #0.01;
        forever begin
            $fdisplay(line_file, "%0d %b", $rtoi($realtime * 1000.0), drive_lines);
            $fflush(line_file);
            @(drive_lines);
        end
    end

endmodule
