`timescale 1ns/1ps
// Replays the decisions, divider counts and settings of a loop model run into ilcm_core and writes its outputs after every clk_half edge

module replay_core;

    logic        clk_half = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        bb_a = 1'b0;
    logic        bb_b = 1'b0;
    logic        div64 = 1'b0;
    logic [1:0]  start_state = 2'd0;
    logic [2:0]  start_phase = 3'd0;
    logic [4:0]  preset_coarse = 5'd16;
    logic [8:0]  preset_fine = 9'd256;
    logic [3:0]  preset_tap = 4'd8;
    logic [7:0]  preset_dcdl = 8'd128;
    logic [7:0]  tap_size = 8'd165;
    logic [3:0]  pw_code = 4'd7;
    logic [1:0]  gate_rate = 2'd1;
    logic        auto_relock = 1'b0;
    logic        track_off = 1'b0;
    logic [7:0]  fine_bound = 8'd156;

    logic [4:0]  coarse;
    logic [14:0] fine_t;
    logic [4:0]  fine_b;
    logic [3:0]  tap;
    logic [7:0]  dcdl_fine;
    logic [3:0]  pw;
    logic        blank;
    logic        inj_en;
    logic        locked;
    logic        lost_lock;
    logic        cal_fail;
    logic        rate_error;
    logic [2:0]  state;
    logic [8:0]  fine_code;

    ilcm_core dut (.*);

    int stimulus;
    int outputs;
    int value;
    int level_a;
    int level_b;
    int edges;
    int pulse;
    int rate;
    int relock;
    int div_edges = 0;
    string path;

    task automatic cycle();
        #4 clk_half = 1'b1;
        #4 clk_half = 1'b0;
    endtask

    task automatic div_pulse();
        #0.01 div64 = 1'b1;
        #0.01 div64 = 1'b0;
    endtask

    initial begin
        if ($value$plusargs("rate=%d", value)) gate_rate = 2'(value);
        if ($value$plusargs("start=%d", value)) start_state = 2'(value);
        if ($value$plusargs("tap_size=%d", value)) tap_size = 8'(value);
        if ($value$plusargs("bound=%d", value)) fine_bound = 8'(value);
        if ($value$plusargs("pw=%d", value)) pw_code = 4'(value);
        if ($value$plusargs("coarse=%d", value)) preset_coarse = 5'(value);
        if ($value$plusargs("fine=%d", value)) preset_fine = 9'(value);
        if ($value$plusargs("tap=%d", value)) preset_tap = 4'(value);
        if ($value$plusargs("dcdl=%d", value)) preset_dcdl = 8'(value);
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no stimulus file");
        stimulus = $fopen(path, "r");
        if (stimulus == 0) $fatal(1, "cannot open %s", path);
        if (!$value$plusargs("outputs=%s", path)) $fatal(1, "no outputs file");
        outputs = $fopen(path, "w");

        // Reset, the divider's own synchroniser, then idle until a gating period starts at the port's rate
        #1 rst_n = 1'b0;
        repeat (4) cycle();
        rst_n = 1'b1;
        repeat (3) div_pulse();
        repeat (4) cycle();
        while (!(dut.gating.count == 0 && dut.gating.rate == gate_rate)) cycle();

        while ($fscanf(stimulus, "%d %d %d %d %d %d\n", level_a, level_b, edges, pulse, rate, relock) == 6) begin
            enable = 1'b1;
            bb_a = level_a[0];
            bb_b = level_b[0];
            pw_code = 4'(pulse);
            gate_rate = 2'(rate);
            auto_relock = relock[0];
            while (div_edges < edges) begin
                div_pulse();
                div_edges++;
            end
            cycle();
            $fwrite(outputs, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", state, coarse, fine_code, tap, dcdl_fine,
                    blank, inj_en, locked, cal_fail, lost_lock, pw, rate_error);
        end
        $fclose(outputs);
        $finish;
    end

endmodule
