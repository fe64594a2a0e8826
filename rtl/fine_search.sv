`timescale 1ns/1ps
// FINE: with injection off, the BBPD's decisions on the free-running tank form a
// beat whose period is 1/(32 |eps|) reference edges. Each measurement counts the
// beat's transitions over a window of 2 * bound edges and steps the fine code by
// the offset that their spacing gives, 0.95 of it at a 65 ppm LSB, the largest
// fine LSB of the corners, so that no corner steps past the target. The beat has
// no sign: the first step goes the way the first count window says if it has
// closed by then, and otherwise down, since BAND leaves the DCO fast unless it
// ended slow on code 1. Only a first step over SIGN_STEP waits for the count.
// After that the search keeps its direction while the beat lengthens and turns
// when it shortens. It ends when the window holds at most one transition. At a
// fine rail it moves the coarse band by one and starts again from mid-scale, and
// it fails at the end of the coarse range or after MAX_STEPS steps.

module fine_search #(
    parameter int SETTLE = 6,
    parameter int MAX_STEPS = 24,
    parameter int STEP_SCALE = 228,
    parameter int SIGN_STEP = 160,
    parameter int SLOW_SPACING = 4,
    parameter int ENOUGH_TRANSITIONS = 33,
    parameter int TARGET = 256
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       start_up,
    input  logic [8:0] start_code,
    input  logic       coarse_low,
    input  logic       coarse_high,
    input  logic       bb_a,
    input  logic       bb_b,
    input  logic [7:0] bound,
    input  logic [9:0] count,
    input  logic       count_done,
    output logic [8:0] code,
    output logic       set,
    output logic       band_up,
    output logic       band_down,
    output logic       done,
    output logic       fail
);

    localparam int CODE_MAX = 511;
    localparam logic [8:0] CODE_MID = 9'd256;

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SETTLING = 3'd1,
        MEASURE = 3'd2,
        DIVIDE  = 3'd3,
        MOVE    = 3'd4
    } phase_t;

    phase_t      phase;
    logic [3:0]  settle_count;
    logic [4:0]  steps;
    logic        up;
    logic        first;
    logic        sign_known;
    logic [8:0]  last_step;

    // Decision history: history[0] is the newest decision
    logic [4:0]  history;
    logic [4:0]  history_a;
    logic [4:0]  history_b;
    logic        filtered;
    logic        filtered_a;
    logic        filtered_b;

    // Transition statistics, raw and filtered
    logic [9:0]  edge_index;
    logic [5:0]  raw_count;
    logic [9:0]  raw_first;
    logic [9:0]  raw_last;
    logic [5:0]  filtered_count;
    logic [9:0]  filtered_first;
    logic [9:0]  filtered_last;

    // Divider
    logic [13:0] numerator;
    logic [9:0]  divisor;
    logic [13:0] quotient;
    logic [10:0] remainder;
    logic [3:0]  divide_count;
    logic [10:0] trial;
    logic        bounding;
    logic [13:0] first_quotient;
    logic        at_rail;

    logic [9:0]  window_edges;
    logic        window_full;
    logic        use_raw;
    logic [5:0]  chosen_count;
    logic [9:0]  chosen_span;
    logic [9:0]  raw_span;
    logic [9:0]  filtered_span;
    logic [8:0]  step;
    logic [9:0]  code_up;
    logic        direction;

    function automatic logic majority(input logic [4:0] bits);
        return (32'(bits[0]) + 32'(bits[1]) + 32'(bits[2]) + 32'(bits[3]) + 32'(bits[4])) >= 3;
    endfunction

    assign history_a = {history[3:0], bb_a};
    assign history_b = {history_a[3:0], bb_b};
    assign filtered_a = majority(history_a);
    assign filtered_b = majority(history_b);

    assign window_edges = (bound == 0) ? 10'd2 : {1'b0, bound, 1'b0};
    assign window_full = (edge_index + 10'd2 >= window_edges) || (raw_count >= 6'(ENOUGH_TRANSITIONS));
    assign raw_span = raw_last - raw_first;
    assign filtered_span = filtered_last - filtered_first;

    // Fast beats are counted raw; slow ones through a majority of five, which
    // removes the chatter of noise while the sample sits near a tank crossing.
    // Raw counts are taken only from a window that the transitions closed, because
    // one noisy decision at a crossing gives two raw transitions an edge apart.
    assign use_raw = (raw_count >= 6'(ENOUGH_TRANSITIONS))
                     && (32'(raw_span) < SLOW_SPACING * (32'(raw_count) - 1));
    assign chosen_count = use_raw ? raw_count : filtered_count;
    assign chosen_span = use_raw ? raw_span : filtered_span;

    assign trial = {remainder[9:0], numerator[13]} - {1'b0, divisor};
    assign code_up = {1'b0, code} + {1'b0, step};

    // A longer step than the last means the beat shortened, so turn
    assign direction = (!first && step > last_step) ? !up : up;

    assign step = (first_quotient == 0) ? 9'd1 : (first_quotient > 14'(CODE_MAX)) ? 9'(CODE_MAX)
                : first_quotient[8:0];
    assign at_rail = (direction && code == 9'(CODE_MAX)) || (!direction && code == 0);

    always_ff @(posedge clk) begin
        if (reset) begin
            phase <= IDLE;
            code <= '0;
            set <= 1'b0;
            band_up <= 1'b0;
            band_down <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            settle_count <= '0;
            steps <= '0;
            up <= 1'b0;
            first <= 1'b1;
            sign_known <= 1'b0;
            last_step <= '0;
            history <= '0;
            filtered <= 1'b0;
            edge_index <= '0;
            raw_count <= '0;
            raw_first <= '0;
            raw_last <= '0;
            filtered_count <= '0;
            filtered_first <= '0;
            filtered_last <= '0;
            numerator <= '0;
            divisor <= '0;
            quotient <= '0;
            remainder <= '0;
            divide_count <= '0;
            bounding <= 1'b0;
            first_quotient <= '0;
        end else begin
            set <= 1'b0;
            band_up <= 1'b0;
            band_down <= 1'b0;
            history <= history_b;
            filtered <= filtered_b;

            if (start) begin
                phase <= SETTLING;
                code <= start_code;
                set <= 1'b1;
                done <= 1'b0;
                fail <= 1'b0;
                settle_count <= '0;
                steps <= '0;
                up <= start_up;
                first <= 1'b1;
                sign_known <= 1'b0;
            end else begin
                // Sign of the offset from the first count window, if it closes before
                // the first step
                if (count_done && !sign_known && first) begin
                    sign_known <= 1'b1;
                    if (int'(count) < TARGET)
                        up <= 1'b1;
                    else if (int'(count) > TARGET)
                        up <= 1'b0;
                end

                case (phase)
                    SETTLING: begin
                        settle_count <= settle_count + 4'd1;
                        if (settle_count == 4'(SETTLE - 1)) begin
                            phase <= MEASURE;
                            edge_index <= '0;
                            raw_count <= '0;
                            filtered_count <= '0;
                        end
                    end

                    MEASURE: begin
                        edge_index <= edge_index + 10'd2;

                        // Raw transitions, bb_a then bb_b
                        if (bb_a != history[0] && bb_b != bb_a) begin
                            if (raw_count == 0)
                                raw_first <= edge_index;
                            raw_last <= edge_index + 10'd1;
                            raw_count <= (raw_count >= 6'd62) ? 6'd63 : raw_count + 6'd2;
                        end else if (bb_a != history[0]) begin
                            if (raw_count == 0)
                                raw_first <= edge_index;
                            raw_last <= edge_index;
                            raw_count <= (raw_count == 6'd63) ? 6'd63 : raw_count + 6'd1;
                        end else if (bb_b != bb_a) begin
                            if (raw_count == 0)
                                raw_first <= edge_index + 10'd1;
                            raw_last <= edge_index + 10'd1;
                            raw_count <= (raw_count == 6'd63) ? 6'd63 : raw_count + 6'd1;
                        end

                        // Filtered transitions
                        if (filtered_a != filtered && filtered_b != filtered_a) begin
                            if (filtered_count == 0)
                                filtered_first <= edge_index;
                            filtered_last <= edge_index + 10'd1;
                            filtered_count <= (filtered_count >= 6'd62) ? 6'd63 : filtered_count + 6'd2;
                        end else if (filtered_a != filtered) begin
                            if (filtered_count == 0)
                                filtered_first <= edge_index;
                            filtered_last <= edge_index;
                            filtered_count <= (filtered_count == 6'd63) ? 6'd63 : filtered_count + 6'd1;
                        end else if (filtered_b != filtered_a) begin
                            if (filtered_count == 0)
                                filtered_first <= edge_index + 10'd1;
                            filtered_last <= edge_index + 10'd1;
                            filtered_count <= (filtered_count == 6'd63) ? 6'd63 : filtered_count + 6'd1;
                        end

                        if (window_full)
                            phase <= DIVIDE;
                        numerator <= '0;
                        quotient <= '0;
                        remainder <= '0;
                        divide_count <= '0;
                        bounding <= 1'b0;
                    end

                    DIVIDE: begin
                        if (divide_count == 0) begin
                            // Window closed: in bound, or set up the division
                            if (chosen_count <= 6'd1) begin
                                phase <= IDLE;
                                done <= 1'b1;
                            end else begin
                                numerator <= 14'(STEP_SCALE * (32'(chosen_count) - 1));
                                divisor <= (chosen_span == 0) ? 10'd1 : chosen_span;
                                divide_count <= 4'd1;
                            end
                        end else begin
                            // Restoring division, one quotient bit a cycle
                            if (!trial[10]) begin
                                remainder <= trial;
                                quotient <= {quotient[12:0], 1'b1};
                            end else begin
                                remainder <= {remainder[9:0], numerator[13]};
                                quotient <= {quotient[12:0], 1'b0};
                            end
                            numerator <= {numerator[12:0], 1'b0};
                            divide_count <= divide_count + 4'd1;
                        end

                        // The step from the spacing is capped by the one from the count
                        // over the whole window, because transitions bunched by noise
                        // give a short span
                        if (divide_count == 4'd14 && !bounding) begin
                            first_quotient <= {quotient[12:0], !trial[10]};
                            if (chosen_count >= 6'(ENOUGH_TRANSITIONS)) begin
                                phase <= MOVE;
                            end else begin
                                bounding <= 1'b1;
                                numerator <= 14'(STEP_SCALE * 32'(chosen_count));
                                divisor <= edge_index;
                                quotient <= '0;
                                remainder <= '0;
                                divide_count <= 4'd1;
                            end
                        end else if (divide_count == 4'd14) begin
                            if ({quotient[12:0], !trial[10]} < first_quotient)
                                first_quotient <= {quotient[12:0], !trial[10]};
                            phase <= MOVE;
                        end
                    end

                    // A large first step waits for the count's sign, because a step
                    // the wrong way would leave a beat that aliases past the edge rate
                    MOVE: if (sign_known || !first || step <= 9'(SIGN_STEP)) begin
                        up <= direction;
                        first <= 1'b0;
                        last_step <= step;
                        steps <= steps + 5'd1;
                        if (steps == 5'(MAX_STEPS - 1) || (at_rail && (direction ? coarse_low : coarse_high))) begin
                            phase <= IDLE;
                            fail <= 1'b1;
                        end else if (at_rail) begin
                            // One coarse band on, from mid-scale, with the sign counted again
                            band_up <= direction;
                            band_down <= !direction;
                            code <= CODE_MID;
                            set <= 1'b1;
                            first <= 1'b1;
                            sign_known <= 1'b0;
                            settle_count <= '0;
                            phase <= SETTLING;
                        end else begin
                            if (direction)
                                code <= (code_up > 10'(CODE_MAX)) ? 9'(CODE_MAX) : code_up[8:0];
                            else
                                code <= (code < step) ? 9'd0 : code - step;
                            set <= 1'b1;
                            settle_count <= '0;
                            phase <= SETTLING;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
