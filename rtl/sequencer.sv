`timescale 1ns/1ps
// The sequencer walks RESET, BAND, FINE, INJECT, ALIGN and TRACK. Enable loads
// the preset ports and enters start_state: 0 runs the whole sequence, 1 starts in
// ALIGN's fine gear, and 2 and 3 enter TRACK, 2 with the FTL held and then in its
// fast gear, 3 with the FTL in its tracking gear. A new pulse width or gating
// rate sends the DLL back through ALIGN's fine gear with the FTL frozen, from
// TRACK at once and from ALIGN once the DLL has aligned. Loss of lock, or a
// DCDL rail in ALIGN, starts over from BAND when auto_relock is high.

module sequencer #(
    parameter int INJECT_CYCLES = 64
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       enable,
    input  logic [1:0] start_state,
    input  logic       auto_relock,
    input  logic       band_done,
    input  logic       fine_done,
    input  logic       fine_fail,
    input  logic       dll_aligned,
    input  logic       dll_rail,
    input  logic       setting_change,
    input  logic       setting_waits,
    input  logic       loss,
    output logic [2:0] state,
    output logic       idle,
    output logic       load,
    output logic       search,
    output logic       realign,
    output logic       band_start,
    output logic       band_active,
    output logic       fine_start,
    output logic       fine_active,
    output logic       align,
    output logic       track,
    output logic       injection_start,
    output logic       ftl_hold_start,
    output logic       ftl_tracking_start,
    output logic       inj_en,
    output logic       cal_fail
);

    typedef enum logic [2:0] {
        RESET  = 3'd0,
        INJECT = 3'd1,
        ALIGN  = 3'd2,
        TRACK  = 3'd3,
        BAND   = 3'd4,
        FINE   = 3'd5
    } state_t;

    state_t current;
    state_t next;
    logic [6:0] count;
    logic   tracking_start;
    logic   next_injects;

    assign state = current;
    assign idle = (current == RESET);
    assign band_active = (current == BAND);
    assign fine_active = (current == FINE);
    assign align = (current == ALIGN);
    assign track = (current == TRACK);
    assign next_injects = (next == INJECT) || (next == ALIGN) || (next == TRACK);
    assign injection_start = next_injects && !inj_en;
    assign ftl_hold_start = load && idle && (start_state == 2'd2);
    assign ftl_tracking_start = idle ? (start_state == 2'd3) : tracking_start;

    always_comb begin
        next = current;
        load = 1'b0;
        search = 1'b0;
        realign = 1'b0;
        band_start = 1'b0;
        fine_start = 1'b0;
        case (current)
            RESET:
                if (enable) begin
                    load = 1'b1;
                    case (start_state)
                        2'd1:    next = ALIGN;
                        2'd2:    next = TRACK;
                        2'd3:    next = TRACK;
                        default: begin
                            next = BAND;
                            band_start = 1'b1;
                        end
                    endcase
                end
            BAND:
                if (band_done) begin
                    next = FINE;
                    fine_start = 1'b1;
                end
            FINE:
                if (fine_done)
                    next = INJECT;
            INJECT:
                if (count == 7'(INJECT_CYCLES - 1)) begin
                    load = 1'b1;
                    search = 1'b1;
                    next = ALIGN;
                end
            // A setting written during ALIGN is applied once the DLL has aligned,
            // and the fine gear runs again at the new setting
            ALIGN:
                if (dll_rail && auto_relock) begin
                    load = 1'b1;
                    band_start = 1'b1;
                    next = BAND;
                end else if (dll_aligned && setting_change)
                    realign = 1'b1;
                else if (dll_aligned && !setting_waits)
                    next = TRACK;
            TRACK:
                if (loss && auto_relock) begin
                    load = 1'b1;
                    band_start = 1'b1;
                    next = BAND;
                end else if (setting_change) begin
                    realign = 1'b1;
                    next = ALIGN;
                end
            default:
                next = RESET;
        endcase
        if (!enable) begin
            next = RESET;
            load = 1'b0;
            search = 1'b0;
            realign = 1'b0;
            band_start = 1'b0;
            fine_start = 1'b0;
        end
    end

    always_ff @(posedge clk) begin
        if (reset) begin
            current <= RESET;
            count <= '0;
            inj_en <= 1'b0;
            cal_fail <= 1'b0;
            tracking_start <= 1'b0;
        end else begin
            current <= next;
            count <= (next == current) ? count + 7'd1 : 7'd0;
            inj_en <= next_injects;

            if (load)
                tracking_start <= idle && (start_state == 2'd3);
            else if (realign)
                tracking_start <= 1'b1;

            if (next == RESET)
                cal_fail <= 1'b0;
            else if ((current == ALIGN && dll_rail) || (current == FINE && fine_fail))
                cal_fail <= 1'b1;
        end
    end

endmodule
