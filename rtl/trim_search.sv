`timescale 1ns/1ps

// Successive-approximation trim search for the Grus-Wake 0.6 V reference.
// A rising edge of start holds code 16 while the reference wakes, then tries the
// five bits MSB first and clears a bit whenever the tester comparator reports vref
// above 0.6 V + LSB/2. The trim pins carry stored_code from reset until the first
// search starts, then the trial code and the result until the next reset. A start
// already high when reset is released is ignored until it has been seen low.

module trim_search #(
    // The reference may be enabled together with start. We allow 10 us for the
    // core to wake, then the pin rises from 0 V through its 3.8 us pole and must
    // be within 0.1 LSB by the end of the first settle, ln(2400) tau = 29.4 us
    // later, so the wait is 10 + 29.4 - 17 us, rounded up.
    parameter int WAKE_CYCLES = 230,

    // The tester sees the output through the hold switches: 127 kOhm at
    // slow_cold plus up to 45 kOhm of switches, into 2 pF on chip and up to
    // 20 pF of pad and tester, so tau is 172 kOhm x 22 pF = 3.8 us. The largest
    // step between trials is 8 LSB, and settling it to 0.1 LSB takes
    // ln(80) tau = 16.6 us. The remaining 0.4 us covers the comparator and the
    // two-flop synchroniser.
    parameter int SETTLE_CYCLES = 170
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [4:0] stored_code,
    output logic [4:0] trim,
    output logic       busy,
    output logic       done
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES + SETTLE_CYCLES);
    localparam logic [COUNT_WIDTH-1:0] FIRST_COUNT = COUNT_WIDTH'(WAKE_CYCLES + SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] TRIAL_COUNT = COUNT_WIDTH'(SETTLE_CYCLES - 1);

    logic [1:0]             cmp_sync;
    logic                   start_prev;
    logic                   searched;
    logic [4:0]             code;
    logic [4:0]             trial_bit;
    logic [COUNT_WIDTH-1:0] count;

    // Comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sync <= 2'b00;
        else
            cmp_sync <= {cmp_sync[0], cmp};
    end

    // Search
    // start_prev resets high so that a start held through reset release is no edge.
    // A start held high after done will not rerun either.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_prev <= 1'b1;
            searched   <= 1'b0;
            code       <= 5'd16;
            trial_bit  <= 5'd16;
            count      <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_prev <= start;

            if (!busy) begin
                if (start && !start_prev) begin
                    code      <= 5'd16;
                    trial_bit <= 5'd16;
                    count     <= FIRST_COUNT;
                    busy      <= 1'b1;
                    done      <= 1'b0;
                    searched  <= 1'b1;
                end
            end else if (count != '0) begin
                count <= count - 1'b1;
            end else begin
                code      <= (cmp_sync[1] ? code & ~trial_bit : code) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                count     <= TRIAL_COUNT;
                if (trial_bit[0]) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

    // Trim pin owner
    // The select is one register, set at the start and cleared only by reset. A
    // select decoded from busy and done would pass stored_code for a gate delay
    // at the end of a search, where busy falls as done rises.
    assign trim = searched ? code : stored_code;

endmodule
