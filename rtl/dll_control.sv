`timescale 1ns/1ps
// The DLL trims the delay line so that each injection pulse lands on the BBPD's
// sampling instant one DCO period later (k = 1). In ALIGN it climbs from code 0
// in long windows, so the injected tank follows, until the decisions have turned
// late to early and then early to late, and takes half a DCO period in codes
// from the turns' spacing. It counts the half periods from code 0 to find k at
// the stop, jumps back by whole half periods to k = 1, and runs the fine gear.
// The lock point is then aligned again one tap away to measure the tap size,
// half a period up where no neighbouring tap reaches it. In TRACK it moves the
// fine code once per TRACK_PERIODS gating periods, by BIG_STEP after BOOST_AFTER
// windows of one sign when the window's sum reaches BOOST_VOTES, and changes tap
// only at a fine rail.

module dll_control #(
    parameter int ALIGN_WINDOW = 4,
    parameter int SEARCH_WINDOW = 16,
    parameter int SEARCH_STEP = 64,
    parameter int JUMP_WINDOW = 32,
    parameter int ALIGN_FIRST_STEP = 8,
    parameter int ALIGN_REVERSALS = 4,
    parameter int TRACK_PERIODS = 16,
    parameter int BOOST_AFTER = 1,
    parameter int BIG_STEP = 4,
    parameter int BOOST_VOTES = 32,
    parameter int RAIL_WINDOWS = 4,
    parameter int AVERAGE_WINDOWS = 8
) (
    input  logic              clk,
    input  logic              reset,
    input  logic              idle,
    input  logic              load,
    input  logic              search,
    input  logic              realign,
    input  logic [3:0]        preset_tap,
    input  logic [7:0]        preset_fine,
    input  logic              align,
    input  logic              track,
    input  logic              period_end,
    input  logic signed [2:0] vote,
    input  logic [7:0]        tap_size,
    output logic [3:0]        tap,
    output logic [7:0]        fine,
    output logic              aligned,
    output logic              rail,
    output logic              update,
    output logic [7:0]        same_updates,
    output logic              at_end,
    output logic [7:0]        tap_step
);

    localparam logic [7:0] FINE_MID = 8'd128;
    localparam logic [3:0] TAP_MAX = 4'd15;
    localparam int FINE_MAX = 255;

    logic              searching;
    logic              jumped;
    logic              checked;
    logic              last_early;
    logic              rise_seen;
    logic [3:0]        rise_tap;
    logic [7:0]        rise_fine;
    logic [11:0]       rise_position;
    logic              fall_seen;
    logic [3:0]        fall_tap;
    logic [7:0]        fall_fine;
    logic [11:0]       fall_position;
    logic [11:0]       position;
    logic              rise;
    logic              fall;
    logic [15:0]       middle;
    logic [15:0]       period;
    logic              back_one;
    logic              back_two;
    logic [11:0]       half;
    logic [1:0]        shifts;
    logic [3:0]        lock_tap;
    logic [7:0]        lock_fine;
    logic [11:0]       shifted_up;
    logic [11:0]       first_shifted_up;
    logic              reachable;
    logic              nearer_up;
    logic              shift_now;
    logic              rail_shift;
    logic              measure_pending;
    logic              measuring;
    logic [3:0]        first_tap;
    logic [7:0]        first_fine;
    logic [3:0]        step;
    logic [2:0]        reversals;
    logic              moved;
    logic              last_up;
    logic              was_track;
    logic [4:0]        count;
    logic signed [9:0] sum;
    logic signed [9:0] total;
    logic              window_end;
    logic [3:0]        next_step;
    logic              reversal;
    logic              gear_done;
    logic              gear_rail;
    logic              gear_carry;
    logic [2:0]        rail_pushes;
    logic              measured_gear;
    logic              averaging;
    logic [3:0]        average_count;
    logic [11:0]       average_sum;
    logic [11:0]       first_sum;
    logic [11:0]       point_sum;
    logic [11:0]       sum_difference;
    logic              point_done;
    logic [8:0]        gear_fine_up;
    logic [8:0]        gear_fine_down;
    logic [7:0]        next_same;
    logic [7:0]        track_step;
    logic [9:0]        magnitude;
    logic [8:0]        fine_up;
    logic [8:0]        carry_up;
    logic [8:0]        carry_down;
    logic [7:0]        first_distance;
    logic [7:0]        this_distance;
    logic [11:0]       climb;
    logic [4:0]        window_last;

    // The first gear window after the jump is a long one, because the jump can
    // leave the pulse near g's unstable point, where the tank is slow to follow
    assign window_last = jumped ? 5'(JUMP_WINDOW - 1)
                       : searching ? 5'(SEARCH_WINDOW - 1)
                                   : 5'(ALIGN_WINDOW - 1);

    assign total = sum + 10'(vote);
    assign window_end = align ? (count == window_last) : (period_end && count == 5'(TRACK_PERIODS - 1));
    assign reversal = moved && (total != 0) && ((total > 0) != last_up);
    assign next_step = (reversal && step > 1) ? step >> 1 : step;
    assign gear_done = (total == 0 || reversal) && step == 1 && reversals == 3'(ALIGN_REVERSALS - 1);
    assign gear_rail = (total > 0 && fine == 8'(FINE_MAX)) || (total < 0 && fine == 0);
    // A fine gear step past a rail continues on the neighbouring tap
    assign gear_fine_up = {1'b0, fine} + 9'(next_step) - {1'b0, tap_step};
    assign gear_fine_down = {1'b0, fine} + {1'b0, tap_step} - 9'(next_step);
    assign gear_carry = !measuring && tap_step != 0
                        && ((total > 0 && tap != TAP_MAX && int'(fine) + int'(next_step) >= int'(tap_step)
                             && gear_fine_up <= 9'(FINE_MAX))
                            || (total < 0 && tap != 0 && int'(fine) + int'(tap_step) >= int'(next_step)
                                && gear_fine_down <= 9'(FINE_MAX)));
    // Both lock points of the tap size measurement are averaged over
    // AVERAGE_WINDOWS windows at step 1, because under BBPD noise the code wanders
    // a code or two about each of them
    assign measured_gear = measure_pending || measuring;
    assign point_sum = average_sum + 12'(fine);
    assign point_done = averaging && average_count == 4'(AVERAGE_WINDOWS - 1);
    assign sum_difference = (point_sum > first_sum) ? point_sum - first_sum : first_sum - point_sum;

    assign update = track && was_track && window_end;
    assign at_end = (tap == 0 && fine == 0) || (tap == TAP_MAX && fine == 8'(FINE_MAX));

    // TRACK step: one code, or BIG_STEP once the windows keep one sign. The larger
    // step also needs a net BOOST_VOTES votes in the window, so that BBPD noise at
    // rest seldom takes it. The count is fixed rather than a share of the window,
    // which keeps it out of reach at one edge in two, where single steps already
    // outrun the drift.
    assign next_same = (total == 0) ? 8'd0
                     : (moved && (total > 0) == last_up) ? ((same_updates == 8'hff) ? 8'hff : same_updates + 8'd1)
                     : 8'd1;
    assign magnitude = (total < 0) ? 10'(-total) : 10'(total);
    assign track_step = (int'(next_same) > BOOST_AFTER && int'(magnitude) >= BOOST_VOTES) ? 8'(BIG_STEP) : 8'd1;
    assign fine_up = {1'b0, fine} + {1'b0, track_step};
    assign carry_up = (tap_step == 0 || fine_up < {1'b0, tap_step}) ? 9'(FINE_MAX) : fine_up - {1'b0, tap_step};
    assign carry_down = (tap_step == 0 || {1'b0, fine} + {1'b0, tap_step} < {1'b0, track_step}) ? 9'd0
                        : {1'b0, fine} + {1'b0, tap_step} - {1'b0, track_step};

    // Lock points of the measurement, against mid-scale
    assign first_distance = (first_fine > FINE_MID) ? first_fine - FINE_MID : FINE_MID - first_fine;
    assign this_distance = (fine > FINE_MID) ? fine - FINE_MID : FINE_MID - fine;

    // Climb step, carried to the next tap with the port's tap size. It is
    // counted in fine codes because a fine step spreads less over the corners
    // than a tap does.
    function automatic logic [11:0] search_up(input logic [3:0] from_tap, input logic [7:0] from_fine,
                                              input logic [7:0] size);
        logic [9:0] rest;
        rest = 10'(from_fine) + 10'(SEARCH_STEP);
        if (rest > 10'(FINE_MAX) && from_tap != TAP_MAX && size != 0)
            return {from_tap + 4'd1, (rest - 10'(size) > 10'(FINE_MAX)) ? 8'(FINE_MAX) : 8'(rest - 10'(size))};
        return {from_tap, (rest > 10'(FINE_MAX)) ? 8'(FINE_MAX) : rest[7:0]};
    endfunction

    // Half a DCO period up at the port's tap size, for a tap size measurement
    // where the lock point is out of both neighbouring taps' reach
    function automatic logic [11:0] half_up(input logic [3:0] from_tap, input logic [7:0] from_fine,
                                            input logic [11:0] distance, input logic [7:0] size);
        logic [12:0] rest;
        logic [3:0]  to;
        rest = 13'(from_fine) + 13'(distance);
        to = from_tap;
        for (int i = 0; i < 8; i++)
            if (rest > 13'(FINE_MAX) && to != TAP_MAX && size != 0) begin
                rest = rest - 13'(size);
                to = to + 4'd1;
            end
        return {to, (rest > 13'(FINE_MAX)) ? 8'(FINE_MAX) : rest[7:0]};
    endfunction

    assign climb = search_up(tap, fine, tap_size);
    assign shifted_up = half_up(tap, fine, half, tap_size);
    assign first_shifted_up = half_up(first_tap, first_fine, half, tap_size);
    assign nearer_up = int'(fine) + int'(tap_size) - FINE_MAX > int'(tap_size) - int'(fine);
    assign reachable = (tap != 0 && int'(fine) + int'(tap_size) <= FINE_MAX) || (tap != TAP_MAX && fine >= tap_size);
    assign shift_now = gear_done && measure_pending && !averaging && !reachable && shifts != 2'd2
                       && !(total != 0 && gear_rail && gear_carry);
    // A measuring gear still pushed past its rail once its waiting windows are over
    assign rail_shift = total != 0 && gear_rail && measuring && !averaging && int'(rail_pushes) >= RAIL_WINDOWS - 1
                        && shifts != 2'd2;

    // Turns between successive search windows. The tank follows the climb and
    // keeps its crossing, so a fall (the sample at a falling crossing) and the
    // next rise are half a DCO period apart, and two rises a whole one.
    assign rise = checked && last_early && total <= 0;
    assign fall = checked && !last_early && total > 0;
    assign period = rise_seen ? 16'(position - rise_position) : {3'b0, position - fall_position, 1'b0};

    // A turn lies a whole number of half periods, k - x, above code 0, where x T
    // is the pulse's delay at code 0. The search sees each turn late by the
    // tank's lag behind the climb, most on the first turn while the tank still
    // pulls in. The lock point k = 1 is the lowest turn seen at least 0.25 T
    // (half the half period) above code 0, which holds while x less that lag
    // lies between 0.25 and 0.75, so the pulse jumps back one half period from
    // a rise at least 0.75 T above code 0 and two from one at least 1.25 T above
    // it. The rise lies within one climb step below the window that saw it.
    assign middle = 16'(position) - 16'(SEARCH_STEP / 2);
    assign back_one = 20'(middle) * 20'd4 >= 20'(period) * 20'd3;
    assign back_two = 20'(middle) * 20'd4 >= 20'(period) * 20'd5;

    always_ff @(posedge clk) begin
        if (reset || (idle && !load)) begin
            tap <= preset_tap;
            fine <= preset_fine;
            tap_step <= tap_size;
            searching <= 1'b0;
            jumped <= 1'b0;
            checked <= 1'b0;
            last_early <= 1'b0;
            rise_seen <= 1'b0;
            rise_tap <= '0;
            rise_fine <= '0;
            rise_position <= '0;
            fall_seen <= 1'b0;
            fall_tap <= '0;
            fall_fine <= '0;
            fall_position <= '0;
            position <= '0;
            half <= '0;
            shifts <= '0;
            lock_tap <= '0;
            lock_fine <= '0;
            measure_pending <= 1'b0;
            measuring <= 1'b0;
            first_tap <= '0;
            first_fine <= '0;
            step <= 4'(ALIGN_FIRST_STEP);
            reversals <= '0;
            rail_pushes <= '0;
            averaging <= 1'b0;
            average_count <= '0;
            average_sum <= '0;
            first_sum <= '0;
            moved <= 1'b0;
            last_up <= 1'b0;
            aligned <= 1'b0;
            rail <= 1'b0;
            was_track <= 1'b0;
            count <= '0;
            sum <= '0;
            same_updates <= '0;
        end else if (load || realign) begin
            if (load) begin
                tap <= search ? 4'd0 : preset_tap;
                fine <= search ? 8'd0 : preset_fine;
                tap_step <= tap_size;
                rail <= 1'b0;
            end
            searching <= load && search;
            // The first search window is a long one, because the tank is still
            // pulling in from the presets
            jumped <= load && search;
            checked <= 1'b0;
            rise_seen <= 1'b0;
            fall_seen <= 1'b0;
            position <= '0;
            shifts <= '0;
            measure_pending <= load && search;
            measuring <= 1'b0;
            step <= 4'(ALIGN_FIRST_STEP);
            reversals <= '0;
            rail_pushes <= '0;
            averaging <= 1'b0;
            moved <= 1'b0;
            aligned <= 1'b0;
            was_track <= 1'b0;
            count <= '0;
            sum <= '0;
            same_updates <= '0;
        end else if (align && !rail && !aligned) begin
            // The first cycle after a move still holds an edge with the old code, and
            // in the search and after the jump the tank needs most of a window to follow
            if (window_end) begin
                count <= '0;
                sum <= '0;
            end else begin
                count <= count + 5'd1;
                if ((searching || jumped) ? (count > window_last - 5'(ALIGN_WINDOW - 1)) : (count != 0))
                    sum <= total;
            end

            // Search: climb to the first rise after a fall, then jump back by
            // whole half periods, which leaves the tank where it is
            if (window_end && searching) begin
                checked <= 1'b1;
                jumped <= 1'b0;
                last_early <= (total > 0);
                if (rise && !fall_seen) begin
                    rise_seen <= 1'b1;
                    rise_tap <= tap;
                    rise_fine <= fine;
                    rise_position <= position;
                end
                if (fall) begin
                    fall_seen <= 1'b1;
                    fall_tap <= tap;
                    fall_fine <= fine;
                    fall_position <= position;
                end

                if (rise && fall_seen) begin
                    searching <= 1'b0;
                    half <= period[12:1];
                    if (back_two && rise_seen) begin
                        jumped <= 1'b1;
                        tap <= rise_tap;
                        fine <= rise_fine;
                    end else if (back_one) begin
                        jumped <= 1'b1;
                        tap <= fall_tap;
                        fine <= fall_fine;
                    end
                end else if (tap == TAP_MAX && fine == 8'(FINE_MAX)) begin
                    rail <= 1'b1;
                end else begin
                    tap <= climb[11:8];
                    fine <= climb[7:0];
                    position <= position + 12'(SEARCH_STEP);
                end
            end

            // Fine gear
            if (window_end && !searching) begin
                jumped <= 1'b0;
                step <= next_step;
                if (!gear_rail || total == 0)
                    rail_pushes <= '0;
                if ((total == 0 || reversal) && step == 1)
                    reversals <= reversals + 3'd1;
                if (total != 0) begin
                    moved <= 1'b1;
                    last_up <= (total > 0);
                end

                if (total != 0 && gear_rail && gear_carry) begin
                    tap <= (total > 0) ? tap + 4'd1 : tap - 4'd1;
                    fine <= (total > 0) ? gear_fine_up[7:0] : gear_fine_down[7:0];
                    reversals <= '0;
                end else if (total != 0 && gear_rail && !measuring) begin
                    rail <= 1'b1;
                end else if (total != 0 && gear_rail && (averaging || int'(rail_pushes) < RAIL_WINDOWS - 1)) begin
                    // A lock point a code or two inside the rail still gives some votes
                    // past it, so the code waits at the rail for a few windows, and for
                    // as long as it takes once the gear has settled there
                    if (!averaging)
                        rail_pushes <= rail_pushes + 3'd1;
                end else if (rail_shift) begin
                    // The neighbour's lock point lies past the rail, so the port's tap
                    // size is off: the measurement moves half a DCO period up from the
                    // first point (below)
                    measuring <= 1'b0;
                    measure_pending <= 1'b1;
                end else if (total != 0 && gear_rail) begin
                    // The neighbour's lock point is out of range again: keep the first one
                    measuring <= 1'b0;
                    averaging <= 1'b0;
                    aligned <= 1'b1;
                    tap <= (shifts != 0) ? lock_tap : first_tap;
                    fine <= (shifts != 0) ? lock_fine : first_fine;
                end else if (total > 0) begin
                    fine <= (int'(fine) + int'(next_step) > FINE_MAX) ? 8'(FINE_MAX) : fine + 8'(next_step);
                end else if (total < 0) begin
                    fine <= (fine < 8'(next_step)) ? 8'd0 : fine - 8'(next_step);
                end

                if (total != 0 && gear_rail && gear_carry) begin
                    averaging <= 1'b0;
                end else if (gear_done && measured_gear && !averaging && !shift_now && !rail_shift) begin
                    averaging <= 1'b1;
                    average_count <= '0;
                    average_sum <= '0;
                end else if (averaging) begin
                    average_count <= average_count + 4'd1;
                    average_sum <= point_sum;
                end

                // A lock point out of both neighbours' reach is not averaged: the
                // measurement moves half a DCO period up at once, where the pulse
                // meets the other crossing at the same phase
                if (shift_now || rail_shift) begin
                    shifts <= shifts + 2'd1;
                    if (shifts == 2'd0) begin
                        lock_tap <= rail_shift ? first_tap : tap;
                        lock_fine <= rail_shift ? first_fine : fine;
                    end
                    jumped <= 1'b1;
                    tap <= rail_shift ? first_shifted_up[11:8] : shifted_up[11:8];
                    fine <= rail_shift ? first_shifted_up[7:0] : shifted_up[7:0];
                    step <= 4'(ALIGN_FIRST_STEP);
                    reversals <= '0;
                    rail_pushes <= '0;
                    moved <= 1'b0;
                end

                if (point_done && measure_pending) begin
                    // Align again one tap away, starting from the port's tap size
                    measure_pending <= 1'b0;
                    averaging <= 1'b0;
                    first_tap <= tap;
                    first_fine <= fine;
                    first_sum <= point_sum;
                    step <= 4'(ALIGN_FIRST_STEP);
                    reversals <= '0;
                    rail_pushes <= '0;
                    moved <= 1'b0;
                    rail <= 1'b0;
                    if (tap != 0 && int'(fine) + int'(tap_size) <= FINE_MAX) begin
                        measuring <= 1'b1;
                        tap <= tap - 4'd1;
                        fine <= fine + tap_size;
                    end else if (tap != TAP_MAX && fine >= tap_size) begin
                        measuring <= 1'b1;
                        tap <= tap + 4'd1;
                        fine <= fine - tap_size;
                    end else if (shifts != 2'd2) begin
                        // The averaged point fell out of both neighbours' reach
                        measure_pending <= 1'b1;
                        shifts <= shifts + 2'd1;
                        if (shifts == 2'd0) begin
                            lock_tap <= tap;
                            lock_fine <= fine;
                        end
                        jumped <= 1'b1;
                        tap <= shifted_up[11:8];
                        fine <= shifted_up[7:0];
                    end else if (tap != 0 && (tap == TAP_MAX || !nearer_up)) begin
                        // Still out of reach at the port's tap size, which may be off:
                        // try the nearer neighbour from its rail
                        measuring <= 1'b1;
                        tap <= tap - 4'd1;
                        fine <= 8'(FINE_MAX);
                    end else begin
                        measuring <= 1'b1;
                        tap <= tap + 4'd1;
                        fine <= 8'd0;
                    end
                end else if (point_done && measuring) begin
                    aligned <= 1'b1;
                    measuring <= 1'b0;
                    averaging <= 1'b0;
                    tap_step <= 8'((sum_difference + 12'(AVERAGE_WINDOWS / 2)) / 12'(AVERAGE_WINDOWS));
                    if (shifts != 0) begin
                        tap <= lock_tap;
                        fine <= lock_fine;
                    end else if (first_distance < this_distance) begin
                        tap <= first_tap;
                        fine <= first_fine;
                    end
                end else if (gear_done && !measured_gear) begin
                    aligned <= 1'b1;
                end
            end
        end else if (track) begin
            was_track <= 1'b1;
            if (!was_track) begin
                count <= '0;
                sum <= '0;
                moved <= 1'b0;
                same_updates <= '0;
            end else begin
                if (window_end) begin
                    count <= '0;
                    sum <= '0;
                end else begin
                    sum <= total;
                    if (period_end)
                        count <= count + 5'd1;
                end
            end

            // Track gear, with a tap change at a fine rail
            if (was_track && window_end) begin
                same_updates <= next_same;
                if (total != 0) begin
                    moved <= 1'b1;
                    last_up <= (total > 0);
                end
                if (total > 0) begin
                    if (fine_up <= 9'(FINE_MAX))
                        fine <= fine_up[7:0];
                    else if (tap != TAP_MAX) begin
                        tap <= tap + 4'd1;
                        fine <= carry_up[7:0];
                    end else
                        fine <= 8'(FINE_MAX);
                end else if (total < 0) begin
                    if (fine >= track_step)
                        fine <= fine - track_step;
                    else if (tap != 4'd0) begin
                        tap <= tap - 4'd1;
                        fine <= (carry_down > 9'(FINE_MAX)) ? 8'(FINE_MAX) : carry_down[7:0];
                    end else
                        fine <= 8'd0;
                end
            end
        end
    end

endmodule
