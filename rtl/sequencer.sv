`timescale 1ns/1ps
// The sequencer walks RESET, INJECT, ALIGN and TRACK. Enable loads the preset
// ports and jumps to start_state, and INJECT hands over to ALIGN with a tap
// search after INJECT_CYCLES. start_state 2 and 3 both enter TRACK, 2 with the
// FTL held and then in its fast gear, 3 with the FTL in its tracking gear. ALIGN ends when the DLL has settled, or holds with
// cal_fail at a DCDL rail. In TRACK, locked follows the FTL reversals and the DLL.

module sequencer #(
    parameter int INJECT_CYCLES = 64,
    parameter int LOCK_REVERSALS = 8
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       enable,
    input  logic [1:0] start_state,
    input  logic       dll_aligned,
    input  logic       dll_rail,
    input  logic       dll_settled,
    input  logic [3:0] ftl_reversals,
    output logic [2:0] state,
    output logic       idle,
    output logic       load,
    output logic       search,
    output logic       align,
    output logic       track,
    output logic       ftl_hold_start,
    output logic       ftl_tracking_start,
    output logic       inj_en,
    output logic       locked,
    output logic       cal_fail
);

    typedef enum logic [2:0] {
        RESET  = 3'd0,
        INJECT = 3'd1,
        ALIGN  = 3'd2,
        TRACK  = 3'd3
    } state_t;

    state_t current;
    state_t next;
    logic   tracking_start;
    logic [6:0] count;

    assign state = current;
    assign idle = (current == RESET);
    assign align = (current == ALIGN);
    assign track = (current == TRACK);
    assign ftl_hold_start = load && idle && (start_state == 2'd2);
    assign ftl_tracking_start = idle ? (start_state == 2'd3) : tracking_start;

    always_comb begin
        next = current;
        load = 1'b0;
        search = 1'b0;
        case (current)
            RESET:
                if (enable) begin
                    load = 1'b1;
                    case (start_state)
                        2'd1:    next = ALIGN;
                        2'd2:    next = TRACK;
                        2'd3:    next = TRACK;
                        default: next = INJECT;
                    endcase
                end
            INJECT:
                if (count == 7'(INJECT_CYCLES - 1)) begin
                    load = 1'b1;
                    search = 1'b1;
                    next = ALIGN;
                end
            ALIGN:
                if (dll_aligned)
                    next = TRACK;
            TRACK:
                next = TRACK;
            default:
                next = RESET;
        endcase
        if (!enable)
            next = RESET;
    end

    always_ff @(posedge clk) begin
        if (reset) begin
            current <= RESET;
            count <= '0;
            inj_en <= 1'b0;
            locked <= 1'b0;
            cal_fail <= 1'b0;
            tracking_start <= 1'b0;
        end else begin
            if (load && idle)
                tracking_start <= (start_state == 2'd3);

            current <= next;
            count <= (next == current) ? count + 7'd1 : 7'd0;
            inj_en <= (next != RESET);
            locked <= (next == TRACK) && (ftl_reversals >= 4'(LOCK_REVERSALS)) && dll_settled;
            if (next == RESET)
                cal_fail <= 1'b0;
            else if (current == ALIGN && dll_rail)
                cal_fail <= 1'b1;
        end
    end

endmodule
