`timescale 1ns/1ps

// The refresh sequencer lets the Grus-Wake core sleep between refreshes while C_H holds vref. In
// continuous mode en follows en_in and the hold switches stay closed, and in refresh mode each
// latched request wakes the core, tracks it onto C_H and opens the switches one cycle before the
// core powers down again. The mode is read as a level at the end of every step, and reset enters
// exit, which keeps vref held until the core has woken. ready means that vref carries a completed
// track, so it rises as the first track after entry ends, stays high in hold and refresh, keeps its
// value in exit until hold_en falls, and is low in continuous and after a reset.

module refresh_seq #(
    // Slowest wake of vcore to within 0.25 mV with C_H held apart, 5.16 us at ff, high resistors,
    // 1.62 V, 125 C (refresh bench, wake_vcore_us, make crossings at commit bf57505), plus 20 %.
    // The figure grows with the window (5.24 us with 62 cycles), so the cover is listed as open.
    parameter int WAKE_CYCLES = 62,

    // 2.3 track time constants at the slowest track, 3.68 us at ss, high resistors, 1.62 V,
    // 125 C (refresh bench, tau_track_us, same run), which takes a 1 LSB error to 0.1 LSB
    parameter int TRACK_CYCLES = 85,

    // At entry C_H may sit anywhere between 0 V and vdd, up to 1.4 V from the output, and
    // ln(1.4 V / 0.25 mV) tau = 8.6 tau = 31.6 us brings it within 0.1 LSB
    parameter int TRACK_FIRST_CYCLES = 320
) (
    input  logic clk,
    input  logic rst_n,
    input  logic refresh_mode,
    input  logic refresh,
    input  logic en_in,
    input  logic search_busy,
    output logic continuous,
    output logic en,
    output logic hold_en,
    output logic sample,
    output logic ready,
    output logic idle
);

    localparam int ENTER_END   = WAKE_CYCLES + TRACK_FIRST_CYCLES;
    localparam int REFRESH_END = WAKE_CYCLES + TRACK_CYCLES;
    localparam int COUNT_WIDTH = $clog2((ENTER_END > REFRESH_END ? ENTER_END : REFRESH_END) + 1);

    typedef enum logic [2:0] {
        CONTINUOUS,
        ENTER,
        HOLD,
        REFRESH,
        EXIT
    } state_t;

    state_t                 state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic                   pending, pending_next;
    logic                   refresh_prev;
    logic                   request;
    logic                   track_end;
    logic                   en_pass, en_force;
    logic                   sample_next;
    logic                   ready_next;

    assign request    = refresh && !refresh_prev;
    assign continuous = state == CONTINUOUS;
    assign track_end  = count == (state == ENTER ? COUNT_WIDTH'(ENTER_END)
                                                 : COUNT_WIDTH'(REFRESH_END));

    // Next state
    // Enter and refresh end with one cycle of sample low and en high, so S2 opens while the core
    // still drives it. Both then look at the mode before going to hold. Exit counts one cycle more
    // than the wake-up, so en has been high for WAKE_CYCLES whole cycles when hold_en falls, also
    // after a reset released just before an edge.
    always_comb begin
        state_next = state;
        case (state)
            CONTINUOUS:
                if (refresh_mode && !search_busy)
                    state_next = ENTER;
            ENTER, REFRESH:
                if (track_end) begin
                    if (refresh_mode)
                        state_next = HOLD;
                    else
                        state_next = EXIT;
                end
            HOLD:
                if (!refresh_mode)
                    state_next = EXIT;
                else if (pending)
                    state_next = REFRESH;
            EXIT:
                if (count == COUNT_WIDTH'(WAKE_CYCLES)) begin
                    if (refresh_mode)
                        state_next = ENTER;
                    else
                        state_next = CONTINUOUS;
                end
            default:
                state_next = EXIT;
        endcase

        if (state_next != state || state_next == CONTINUOUS || state_next == HOLD)
            count_next = '0;
        else
            count_next = count + 1'b1;
    end

    // Request latch
    // A request that arrives as a refresh begins is kept for the next one.
    always_comb begin
        if (state_next == CONTINUOUS)
            pending_next = 1'b0;
        else if (state == HOLD && state_next == REFRESH)
            pending_next = request;
        else
            pending_next = pending || request;
    end

    // Track window, after the wake-up
    always_comb begin
        case (state_next)
            ENTER:
                sample_next = count_next >= COUNT_WIDTH'(WAKE_CYCLES)
                           && count_next < COUNT_WIDTH'(ENTER_END);
            REFRESH:
                sample_next = count_next >= COUNT_WIDTH'(WAKE_CYCLES)
                           && count_next < COUNT_WIDTH'(REFRESH_END);
            default:
                sample_next = 1'b0;
        endcase
    end

    // ready
    always_comb begin
        case (state_next)
            ENTER:         ready_next = count_next == COUNT_WIDTH'(ENTER_END);
            HOLD, REFRESH: ready_next = 1'b1;
            EXIT:          ready_next = ready;
            default:       ready_next = 1'b0;
        endcase
    end

    // Registers
    // Reset enters exit, with the core enabled and the held output kept.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= EXIT;
            count        <= '0;
            pending      <= 1'b0;
            refresh_prev <= 1'b0;
            hold_en      <= 1'b1;
            sample       <= 1'b0;
            en_pass      <= 1'b1;
            en_force     <= 1'b1;
            ready        <= 1'b0;
        end else begin
            state        <= state_next;
            count        <= count_next;
            pending      <= pending_next;
            refresh_prev <= refresh;
            hold_en      <= state_next != CONTINUOUS;
            sample       <= sample_next;
            en_pass      <= state_next != HOLD;
            en_force     <= state_next == ENTER || state_next == REFRESH || state_next == EXIT;
            ready        <= ready_next;
        end
    end

    // Core enable
    // en is built from two flops so that it moves monotonically at every change of state, and at
    // reset. A glitch low on en would be a short power-down, after which the core overshoots.
    assign en = (en_in && en_pass) || en_force;

    // Clock may stop
    // Both terms follow the inputs directly, so a mode change or a request drops idle without a
    // clock edge.
    assign idle = (continuous && !refresh_mode && !search_busy)
               || (state == HOLD && refresh_mode && !pending && !request);

endmodule
