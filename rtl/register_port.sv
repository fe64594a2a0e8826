`timescale 1ns/1ps
// 3-wire serial register port, oversampled in clk_half. A frame is 16 bits, most
// significant first, taken on rising ser_clk edges while ser_sel_n is low: a
// read flag, a 7-bit address and 8 data bits. A write takes effect after its
// 16th bit. A read drives the register's data on ser_out, changed after each
// falling ser_clk edge, with ser_out_en high for the data bits. ser_clk must stay
// at most clk_half / 8, because every pin passes a two-flop synchroniser.

module register_port (
    input  logic        clk,
    input  logic        reset,
    input  logic        ser_sel_n,
    input  logic        ser_clk,
    input  logic        ser_in,
    output logic        ser_out,
    output logic        ser_out_en,

    // Settings
    output logic        enable,
    output logic        auto_relock,
    output logic        track_off,
    output logic [1:0]  start_state,
    output logic [2:0]  start_phase,
    output logic [4:0]  preset_coarse,
    output logic [8:0]  preset_fine,
    output logic [3:0]  preset_tap,
    output logic [7:0]  preset_dcdl,
    output logic [7:0]  tap_size,
    output logic [3:0]  pw_code,
    output logic [1:0]  gate_rate,
    output logic [7:0]  fine_bound,

    // Status and codes
    input  logic        locked,
    input  logic        loss,
    input  logic        core_refused,
    input  logic        cal_fail,
    input  logic [2:0]  state,
    input  logic [4:0]  coarse,
    input  logic [8:0]  fine_code,
    input  logic [3:0]  tap,
    input  logic [7:0]  dcdl_fine,
    input  logic [3:0]  pw,
    output logic        lost_lock,
    output logic        rate_refused
);

    localparam logic [6:0] CONTROL    = 7'h00;
    localparam logic [6:0] RATE       = 7'h01;
    localparam logic [6:0] PULSE      = 7'h02;
    localparam logic [6:0] BOUND      = 7'h03;
    localparam logic [6:0] COARSE     = 7'h04;
    localparam logic [6:0] FINE_LOW   = 7'h05;
    localparam logic [6:0] FINE_HIGH  = 7'h06;
    localparam logic [6:0] TAP        = 7'h07;
    localparam logic [6:0] DCDL       = 7'h08;
    localparam logic [6:0] TAP_SIZE   = 7'h09;
    localparam logic [6:0] PHASE      = 7'h0a;
    localparam logic [6:0] STATUS     = 7'h10;
    localparam logic [6:0] READ_COARSE = 7'h11;
    localparam logic [6:0] READ_FINE_LOW = 7'h12;
    localparam logic [6:0] READ_FINE_HIGH = 7'h13;
    localparam logic [6:0] READ_TAP   = 7'h14;
    localparam logic [6:0] READ_DCDL  = 7'h15;
    localparam logic [6:0] READ_PULSE = 7'h16;

    localparam logic [4:0] MID_COARSE = 5'd16;
    localparam logic [8:0] MID_FINE = 9'd256;
    localparam logic [3:0] MID_TAP = 4'd8;
    localparam logic [7:0] MID_DCDL = 8'd128;

    // Pins into clk_half
    logic [2:0] pins_meta;
    logic [2:0] pins_sync;
    logic       clk_last;
    logic       selected;
    logic       clk_rise;
    logic       clk_fall;
    logic       data_in;

    // Frame
    logic [4:0] bit_count;
    logic [15:0] frame;
    logic [7:0] read_shift;
    logic       reading;
    logic [15:0] next_frame;

    // Register file
    logic [7:0] control;
    logic       manual;
    logic [8:0] fine_preset;
    logic [7:0] read_data;
    logic [6:0] address;
    logic [4:0] preset_coarse_register;
    logic [3:0] preset_tap_register;
    logic [7:0] preset_dcdl_register;
    logic [7:0] fine_preset_low;
    logic       fine_preset_high;
    logic [7:0] fine_code_low;
    logic       fine_code_high;

    always_ff @(posedge clk) begin
        if (reset) begin
            pins_meta <= 3'b100;
            pins_sync <= 3'b100;
            clk_last <= 1'b0;
        end else begin
            pins_meta <= {ser_sel_n, ser_clk, ser_in};
            pins_sync <= pins_meta;
            clk_last <= pins_sync[1];
        end
    end

    assign selected = !pins_sync[2];
    assign clk_rise = selected && pins_sync[1] && !clk_last;
    assign clk_fall = selected && !pins_sync[1] && clk_last;
    assign data_in = pins_sync[0];
    assign next_frame = {frame[14:0], data_in};
    assign address = next_frame[6:0];

    // Settings
    // The core loads its presets in reset, before this file's own registers are known
    assign manual = control[3] && !reset;
    assign enable = control[0];
    assign auto_relock = control[1];
    assign track_off = control[2];
    assign start_state = manual ? control[5:4] : 2'd0;
    assign preset_coarse = manual ? preset_coarse_register : MID_COARSE;
    assign preset_fine = manual ? fine_preset : MID_FINE;
    assign preset_tap = manual ? preset_tap_register : MID_TAP;
    assign preset_dcdl = manual ? preset_dcdl_register : MID_DCDL;

    // Split wide values outside the read mux
    assign fine_preset_low = fine_preset[7:0];
    assign fine_preset_high = fine_preset[8];
    assign fine_code_low = fine_code[7:0];
    assign fine_code_high = fine_code[8];

    always_comb begin
        case (address)
            CONTROL:        read_data = control;
            RATE:           read_data = {6'd0, gate_rate};
            PULSE:          read_data = {4'd0, pw_code};
            BOUND:          read_data = fine_bound;
            COARSE:         read_data = {3'd0, preset_coarse_register};
            FINE_LOW:       read_data = fine_preset_low;
            FINE_HIGH:      read_data = {7'd0, fine_preset_high};
            TAP:            read_data = {4'd0, preset_tap_register};
            DCDL:           read_data = preset_dcdl_register;
            TAP_SIZE:       read_data = tap_size;
            PHASE:          read_data = {5'd0, start_phase};
            STATUS:         read_data = {1'b0, state, rate_refused, cal_fail, lost_lock, locked};
            READ_COARSE:    read_data = {3'd0, coarse};
            READ_FINE_LOW:  read_data = fine_code_low;
            READ_FINE_HIGH: read_data = {7'd0, fine_code_high};
            READ_TAP:       read_data = {4'd0, tap};
            READ_DCDL:      read_data = dcdl_fine;
            READ_PULSE:     read_data = {4'd0, pw};
            default:        read_data = 8'd0;
        endcase
    end

    always_ff @(posedge clk) begin
        if (reset) begin
            bit_count <= '0;
            frame <= '0;
            read_shift <= '0;
            reading <= 1'b0;
            ser_out <= 1'b0;
            ser_out_en <= 1'b0;
            control <= 8'h00;
            gate_rate <= 2'd1;
            pw_code <= 4'd7;
            fine_bound <= 8'd156;
            preset_coarse_register <= MID_COARSE;
            fine_preset <= MID_FINE;
            preset_tap_register <= MID_TAP;
            preset_dcdl_register <= MID_DCDL;
            // The DCDL's tap is 150 to 161 fine codes over the corners. At ff a cold
            // start holds k = 1 with the port from 0.93 to at least 1.33 times the
            // tap, because a short port lengthens the search's climb at each carry
            // and the count of half periods errs, so the reset value sits just above
            // the taps
            tap_size <= 8'd165;
            start_phase <= 3'd0;
            rate_refused <= 1'b0;
            lost_lock <= 1'b0;
        end else begin
            // Sticky status bits, set by every loss of lock and every refused
            // rate, and cleared by writing 1 to them. A write that clears a bit
            // in the cycle of a new event leaves it set.
            if (loss)
                lost_lock <= 1'b1;
            if (core_refused)
                rate_refused <= 1'b1;

            if (!selected) begin
                bit_count <= '0;
                reading <= 1'b0;
                ser_out_en <= 1'b0;
            end else if (clk_rise && bit_count != 5'd16) begin
                frame <= next_frame;
                bit_count <= bit_count + 5'd1;

                // Header complete: a read loads its data
                if (bit_count == 5'd7 && frame[6]) begin
                    reading <= 1'b1;
                    read_shift <= read_data;
                end

                // Write after the 16th bit
                if (bit_count == 5'd15 && !frame[14]) begin
                    case (frame[13:7])
                        CONTROL:   control <= next_frame[7:0];
                        RATE:
                            if (next_frame[1:0] == 2'd3)
                                rate_refused <= 1'b1;
                            else
                                gate_rate <= next_frame[1:0];
                        PULSE:     pw_code <= next_frame[3:0];
                        BOUND:     fine_bound <= next_frame[7:0];
                        COARSE:    preset_coarse_register <= next_frame[4:0];
                        FINE_LOW:  fine_preset[7:0] <= next_frame[7:0];
                        FINE_HIGH: fine_preset[8] <= next_frame[0];
                        TAP:       preset_tap_register <= next_frame[3:0];
                        DCDL:      preset_dcdl_register <= next_frame[7:0];
                        TAP_SIZE:  tap_size <= next_frame[7:0];
                        PHASE:     start_phase <= next_frame[2:0];
                        STATUS: begin
                            if (next_frame[1] && !loss)
                                lost_lock <= 1'b0;
                            if (next_frame[3] && !core_refused)
                                rate_refused <= 1'b0;
                        end
                        default: ;
                    endcase
                end
            end else if (clk_fall && reading) begin
                // Data bits change after the falling edge, most significant first
                ser_out_en <= 1'b1;
                ser_out <= read_shift[7];
                read_shift <= {read_shift[6:0], 1'b0};
                if (bit_count == 5'd16)
                    reading <= 1'b0;
            end else if (clk_fall && !reading) begin
                ser_out_en <= 1'b0;
            end
        end
    end

endmodule
