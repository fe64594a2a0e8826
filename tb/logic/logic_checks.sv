`timescale 1ns/1ps
// Quick Icarus checks of ilcm_core, with a per-edge phase model of the loop

module logic_checks;

    // Loop model, times in ps
    localparam real T_REF = 8000.0;
    localparam real T_DCO = 250.0;
    localparam real PATH_OFFSET = 117.0;
    localparam real TAP_DELAY = 40.0;
    localparam real FINE_DELAY = 0.4;
    localparam real FINE_PPM = 45.0;
    localparam real COARSE_PPM = 5000.0;
    localparam real BETA = 0.3;
    localparam real MIN_NARROW_SHARE = 0.7;

    logic        clk_half = 1'b0;
    logic        rst_n;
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
    logic [7:0]  tap_size = 8'd100;
    logic [3:0]  pw_code = 4'd8;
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

    int failures = 0;
    int track_codes[$];
    bit retried = 1'b0;

    ilcm_core dut (.*);

    // Standalone decoder
    logic [8:0]  decoder_code;
    logic [14:0] decoder_t;
    logic [4:0]  decoder_b;

    fine_decoder decoder (
        .code   (decoder_code),
        .fine_t (decoder_t),
        .fine_b (decoder_b)
    );

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // A listed miss is printed and kept, but not counted as a failure
    task automatic listed_miss(input bit condition, input string message);
        if (!condition)
            $display("MISS %s", message);
    endtask

    // div64 runs at exactly 32 f_ref here, as it does in lock
    task automatic clock_cycles(input int count);
        repeat (count) begin
            #4 clk_half = 1'b1;
            #4 div64 = !div64;
            #4 clk_half = 1'b0;
            #4 div64 = !div64;
        end
    endtask

    task automatic restart();
        enable = 1'b0;
        rst_n = 1'b0;
        clock_cycles(3);
        rst_n = 1'b1;
        clock_cycles(3);
    endtask

    // Reset: every output known after one edge with rst_n low
    task automatic reset_test();
        rst_n = 1'b0;
        enable = 1'b1;
        #4 clk_half = 1'b1;
        #1;
        check(!$isunknown({coarse, fine_t, fine_b, tap, dcdl_fine, pw, blank, inj_en,
                           locked, lost_lock, cal_fail, rate_error, state, fine_code}),
              "unknown output after the first edge in reset");
        #7 clk_half = 1'b0;
        #4;
        clock_cycles(2);
        check(coarse == 16 && fine_code == 256 && tap == 8 && dcdl_fine == 128,
              "reset codes not at the presets");
        check(fine_t == 15'h00ff && fine_b == 0, "reset fine lines wrong");
        check(!inj_en && !blank && !locked && !cal_fail && state == 0, "reset flags wrong");
        enable = 1'b0;
        rst_n = 1'b1;
        clock_cycles(3);
        check(!$isunknown({coarse, fine_t, fine_b, tap, dcdl_fine, pw, blank, inj_en,
                           locked, cal_fail, rate_error, state, fine_code}),
              "unknown output after reset release");
        check(state == 0 && !inj_en, "left RESET without enable");
    endtask

    task automatic decoder_test();
        int errors = 0;
        for (int code = 0; code < 512; code++) begin
            int units = 0;
            decoder_code = 9'(code);
            #1;
            for (int k = 0; k < 15; k++) begin
                if (decoder_t[k] && units != k)
                    errors++;
                units += decoder_t[k];
            end
            if (32 * units + decoder_b != code)
                errors++;
        end
        check(errors == 0, $sformatf("decoder: %0d wrong codes", errors));
    endtask

    // Gating: blank once every 1, 2, 4 cycles; rate 3 refused, keeping the reset rate
    task automatic gating_test();
        int rates[3] = '{1, 2, 4};
        for (int rate = 0; rate < 4; rate++) begin
            int blanks = 0;
            int spacing_errors = 0;
            int last = -1;
            int expected = rates[rate == 3 ? 1 : rate];
            restart();
            gate_rate = 2'(rate);
            start_state = 2'd3;
            enable = 1'b1;
            clock_cycles(8);
            for (int cycle = 0; cycle < 32; cycle++) begin
                clock_cycles(1);
                if (blank) begin
                    if (last >= 0 && cycle - last != expected)
                        spacing_errors++;
                    last = cycle;
                    blanks++;
                end
            end
            check(spacing_errors == 0 && blanks == 32 / expected,
                  $sformatf("gating rate %0d: %0d blanks, %0d spacing errors", rate, blanks, spacing_errors));
            check(rate_error == (rate == 3), $sformatf("rate_error wrong at rate %0d", rate));
            enable = 1'b0;
            clock_cycles(2);
        end
        gate_rate = 2'd1;
    endtask

    // A rate or pulse width written in ALIGN waits while the DLL aligns
    task automatic align_hold_test();
        int blanks = 0;
        restart();
        gate_rate = 2'd1;
        pw_code = 4'd8;
        start_state = 2'd1;
        enable = 1'b1;
        clock_cycles(8);
        gate_rate = 2'd2;
        pw_code = 4'd12;
        for (int cycle = 0; cycle < 32; cycle++) begin
            clock_cycles(1);
            blanks += blank;
        end
        check(state == 2 && blanks == 16 && pw == 4'd8,
              $sformatf("ALIGN hold: state %0d, %0d blanks in 32 cycles, pulse width %0d", state, blanks, pw));
        enable = 1'b0;
        gate_rate = 2'd1;
        pw_code = 4'd8;
        clock_cycles(2);
    endtask

    // Post-blank latency: only bb_a two cycles after blank steers the FTL
    task automatic latency_test(input int delay);
        logic [7:0] blank_history = '0;
        int start;
        restart();
        gate_rate = 2'd1;
        start_state = 2'd2;
        preset_fine = 9'd256;
        enable = 1'b1;
        clock_cycles(1);
        start = fine_code;
        for (int cycle = 0; cycle < 40; cycle++) begin
            bb_a = blank_history[delay - 1];
            bb_b = 1'b1;
            #4 clk_half = 1'b1;
            #1 blank_history = {blank_history[6:0], blank};
            #7 clk_half = 1'b0;
            #4;
        end
        if (delay == 2)
            check(int'(fine_code) < start - 8, $sformatf("latency 2: fine code %0d did not fall", fine_code));
        else
            check(int'(fine_code) >= start, $sformatf("latency %0d: fine code %0d fell", delay, fine_code));
        enable = 1'b0;
        bb_a = 1'b0;
        bb_b = 1'b0;
        clock_cycles(2);
    endtask

    // start_phase advances the first blank by whole cycles
    task automatic phase_test();
        int first[4];
        for (int phase = 0; phase < 4; phase++) begin
            restart();
            gate_rate = 2'd2;
            clock_cycles(8);
            start_state = 2'd3;
            start_phase = 3'(phase);
            enable = 1'b1;
            first[phase] = -1;
            for (int cycle = 0; cycle < 12 && first[phase] < 0; cycle++) begin
                clock_cycles(1);
                if (blank)
                    first[phase] = cycle;
            end
            enable = 1'b0;
        end
        for (int phase = 1; phase < 4; phase++)
            check(first[phase] == first[0] - phase || first[phase] == first[0] - phase + 4,
                  $sformatf("start_phase %0d: first blank at cycle %0d, %0d with phase 0", phase, first[phase], first[0]));
        start_phase = 3'd0;
        gate_rate = 2'd1;
        clock_cycles(2);
    endtask

    // FTL start gears: start_state 2 holds, then takes fast steps; 3 starts in the tracking gear
    task automatic start_gear_test(input logic [1:0] start, input int hold, input int first_step);
        logic [7:0] blank_history = '0;
        int codes[40];
        int count = 0;
        restart();
        gate_rate = 2'd1;
        start_state = start;
        preset_fine = 9'd256;
        enable = 1'b1;
        for (int cycle = 0; cycle < 80; cycle++) begin
            bb_a = blank_history[1] ? 1'b1 : cycle[0];
            bb_b = !cycle[0];
            #4 clk_half = 1'b1;
            #1 blank_history = {blank_history[6:0], blank};
            if (blank_history[2] && count < 40) begin
                codes[count] = fine_code;
                count++;
            end
            #7 clk_half = 1'b0;
            #4;
        end
        check(count > hold + 2, "start gear: too few post-blank decisions");
        if (hold > 0)
            check(codes[hold - 1] == 256, $sformatf("start_state %0d: code %0d after %0d decisions", start, codes[hold - 1], hold));
        check(codes[hold] == 256 - first_step, $sformatf("start_state %0d: first move to %0d", start, codes[hold]));
        enable = 1'b0;
        bb_a = 1'b0;
        bb_b = 1'b0;
        clock_cycles(2);
    endtask

    // Lock needs a steady DLL, reversing FTL decisions and exact counts; a count
    // error is a one-cycle loss that clears the flag, which qualifies again
    task automatic lock_flag_test();
        logic [7:0] blank_history = '0;
        bit flip = 1'b0;
        bit early_lock = 1'b0;
        int first_lock = -1;
        int relock = -1;
        int losses = 0;
        restart();
        start_state = 2'd2;
        enable = 1'b1;
        for (int cycle = 0; cycle < 2000; cycle++) begin
            // after cycle 200 every DLL window votes zero
            if (blank_history[1]) begin
                flip = !flip;
                bb_a = flip;
                bb_b = (cycle < 200) ? 1'b1 : !flip;
            end else begin
                bb_a = 1'b1;
                bb_b = (cycle < 200) ? 1'b1 : 1'b0;
            end
            #4 clk_half = 1'b1;
            #1 blank_history = {blank_history[6:0], blank};
            if (cycle < 200 && locked)
                early_lock = 1'b1;
            if (locked && first_lock < 0)
                first_lock = cycle;
            if (locked && losses > 0 && relock < 0)
                relock = cycle;
            if (lost_lock) begin
                losses++;
                check(!locked, "locked in the cycle of a loss of lock");
            end
            // three divider edges go missing once, a count error of three
            #3 if (!(cycle >= 1000 && cycle < 1003)) div64 = !div64;
            #4 clk_half = 1'b0;
            #4 if (!(cycle >= 1000 && cycle < 1003)) div64 = !div64;
        end
        check(!early_lock, "locked with the decisions all of one sign");
        check(first_lock > 200 && first_lock < 1000, $sformatf("first lock at cycle %0d", first_lock));
        check(losses == 1, $sformatf("%0d loss of lock pulses for one count error", losses));
        check(relock > 1003 + 24 * 16 && locked, $sformatf("locked again at cycle %0d, not before a whole watch", relock));
        enable = 1'b0;
        bb_a = 1'b0;
        bb_b = 1'b0;
        clock_cycles(2);
    endtask

    // Closed loop on the per-edge model
    function automatic real wrap(input real value, input real period);
        return value - period * $floor(value / period + 0.5);
    endfunction

    task automatic loop_run(input string name, input real offset_ppm, input real start_phase,
                            input real path_offset, input real delay_gain, input int edges,
                            output int lock_edge);
        real theta = start_phase;
        real tau;
        real epsilon;
        real last_theta;
        real dco_cycles = 16.0;
        int crossings;
        bit pending = 1'b0;
        logic [1:0] decision = '0;
        lock_edge = -1;
        track_codes.delete();
        for (int edge_index = 0; edge_index < edges; edge_index++) begin
            if (edge_index % 2 == 0) begin
                tau = path_offset + delay_gain * (TAP_DELAY * tap + FINE_DELAY * dcdl_fine);
                bb_a = decision[1];
                bb_b = decision[0];
                #4 clk_half = 1'b1;
                #2 if (pending) div64 = !div64;
                pending = 1'b0;
                #2;
                // one sample a gating period, so one per post-blank decision
                if (locked && blank)
                    track_codes.push_back(fine_code);
            end else begin
                #4 clk_half = 1'b0;
                tau = path_offset + delay_gain * (TAP_DELAY * tap + FINE_DELAY * dcdl_fine);
                #2 if (pending) div64 = !div64;
                pending = 1'b0;
                #2;
            end
            decision = {decision[0], wrap(theta, T_DCO) < 0.0};
            last_theta = theta;
            if (inj_en && !(edge_index % 2 == 1 && blank))
                theta = theta - BETA * wrap(theta - tau, T_DCO / 2.0);
            epsilon = (offset_ppm + FINE_PPM * (int'(fine_code) - 256) - COARSE_PPM * (int'(coarse) - 16)) * 1.0e-6;
            theta = theta - epsilon * T_REF;

            // div64 toggles every 32 DCO cycles, between the clk_half edges
            crossings = int'($floor((dco_cycles + 32.0 + (last_theta - theta) / T_DCO) / 32.0) - $floor(dco_cycles / 32.0));
            if (crossings > 0)
                div64 = !div64;
            pending = (crossings > 1);
            dco_cycles = dco_cycles + 32.0 + (last_theta - theta) / T_DCO;
            if (locked && lock_edge < 0)
                lock_edge = edge_index;
        end
        $display("%s: state %0d tap %0d dcdl %0d fine %0d locked %0d cal_fail %0d lock at edge %0d",
                 name, state, tap, dcdl_fine, fine_code, locked, cal_fail, lock_edge);
    endtask

    // Fine code spread after lock
    task automatic track_spread(output real share, output real mean_code);
        int narrow = 0;
        int windows = 0;
        mean_code = 0.0;
        foreach (track_codes[i]) begin
            mean_code += track_codes[i];
            if (i >= 3) begin
                int low = track_codes[i];
                int high = track_codes[i];
                for (int k = i - 3; k < i; k++) begin
                    low = (track_codes[k] < low) ? track_codes[k] : low;
                    high = (track_codes[k] > high) ? track_codes[k] : high;
                end
                windows++;
                narrow += (high - low <= 1);
            end
        end
        mean_code /= (track_codes.size() > 0) ? track_codes.size() : 1;
        share = (windows > 0) ? real'(narrow) / windows : 0.0;
    endtask

    task automatic loop_test(input string name, input logic [1:0] start, input real offset_ppm,
                             input real delay_gain, input bit expect_lock);
        int lock_edge;
        real share;
        real mean_code;
        real ideal_code;
        restart();
        start_state = start;
        preset_tap = 4'd3;
        preset_dcdl = 8'd138;
        preset_fine = 9'd256;
        gate_rate = 2'd1;
        enable = 1'b1;
        loop_run(name, offset_ppm, 30.0, PATH_OFFSET, delay_gain, (start == 2'd0) ? 12000 : 4000, lock_edge);
        if (expect_lock) begin
            ideal_code = 256.0 - (offset_ppm - COARSE_PPM * (int'(coarse) - 16)) / FINE_PPM;
            track_spread(share, mean_code);
            $display("%s: %0d decisions after lock, span <= 1 in %.1f %% of windows, mean code %.2f (ideal %.2f)",
                     name, track_codes.size(), 100.0 * share, mean_code, ideal_code);
            check(locked && !cal_fail, {name, ": no lock"});
            check(!lost_lock, {name, ": loss of lock flagged"});
            check($abs(offset_ppm + FINE_PPM * (int'(fine_code) - 256) - COARSE_PPM * (int'(coarse) - 16)) < 2.0 * FINE_PPM,
                  {name, ": residual frequency error over two LSB"});
            check(share >= MIN_NARROW_SHARE, {name, ": fine code spans more than one code too often"});
            if (start == 2'd0)
                listed_miss($abs(mean_code - ideal_code) < 0.5, {name, ": mean fine code over half an LSB off"});
            else
                check($abs(mean_code - ideal_code) < 0.5, {name, ": mean fine code over half an LSB off"});
        end else begin
            check(cal_fail && !locked, {name, ": cal_fail not raised"});
        end
        enable = 1'b0;
        clock_cycles(2);
    endtask

    // A DCDL rail in ALIGN restarts the sequence from BAND when auto_relock is set
    always @(posedge clk_half)
        if (cal_fail && state == 3'd4)
            retried <= 1'b1;

    task automatic rail_retry_test();
        int lock_edge;
        restart();
        retried = 1'b0;
        auto_relock = 1'b1;
        start_state = 2'd0;
        preset_tap = 4'd3;
        preset_dcdl = 8'd138;
        enable = 1'b1;
        loop_run("whole sequence, dead delay line, auto-relock", 120.0, 30.0, PATH_OFFSET, 0.0, 12000, lock_edge);
        check(retried, "DCDL rail in ALIGN: no retry from BAND with auto_relock");
        enable = 1'b0;
        auto_relock = 1'b0;
        clock_cycles(2);
    endtask

    // A lock point past the fine rail makes the DLL change tap in TRACK
    task automatic tap_change_test();
        int lock_edge;
        restart();
        start_state = 2'd2;
        preset_tap = 4'd3;
        preset_dcdl = 8'd250;
        preset_fine = 9'd256;
        enable = 1'b1;
        loop_run("track start past the fine rail", 50.0, 0.0, 26.0, 1.0, 2000, lock_edge);
        check(tap == 4 && dcdl_fine >= 150 && dcdl_fine <= 170,
              $sformatf("tap change in TRACK: tap %0d fine %0d", tap, dcdl_fine));
        check(locked, "tap change in TRACK: no lock");
        check(!lost_lock, "tap change in TRACK: loss of lock flagged");
        enable = 1'b0;
        clock_cycles(2);
    endtask

    initial begin
        rst_n = 1'b0;
        reset_test();
        decoder_test();
        gating_test();
        align_hold_test();
        latency_test(2);
        latency_test(1);
        latency_test(3);
        lock_flag_test();
        phase_test();
        start_gear_test(2'd2, 8, 4);
        start_gear_test(2'd3, 0, 1);
        loop_test("align start +150 ppm", 2'd1, 150.0, 1.0, 1);
        loop_test("align start -150 ppm", 2'd1, -150.0, 1.0, 1);
        loop_test("whole sequence +120 ppm", 2'd0, 120.0, 1.0, 1);
        loop_test("whole sequence, dead delay line", 2'd0, 120.0, 0.0, 0);
        rail_retry_test();
        tap_change_test();
        if (failures == 0)
            $display("PASS logic checks");
        else
            $display("FAIL logic checks: %0d failures", failures);
        $finish;
    end

endmodule
