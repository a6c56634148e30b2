`timescale 1ns/1ps

// One controller on its own model of the reference, with the tester comparator
module ctrl_case #(
    parameter real   SPREAD        = 0.0,
    parameter bit    STUCK         = 1'b0,
    parameter bit    STUCK_AT      = 1'b0,
    parameter int    WAKE_CYCLES   = 200,
    parameter int    SETTLE_CYCLES = 120
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic [4:0] stored_code,
    output logic [4:0] trim,
    output logic       busy,
    output logic       done
);

    localparam real THRESHOLD     = 0.60125;
    localparam real VDD           = 1.8;
    localparam real TEMP          = 27.0;
    localparam real PERIOD_NS     = 100.0;
    localparam int  SEARCH_CYCLES = WAKE_CYCLES + 5 * SETTLE_CYCLES;

    real  vdd = VDD;
    real  temp = TEMP;
    real  vref;
    logic cmp;

    // Model steps of 50 ns, against its 300 ns settling tau, keep the bench quick
    grus_wake_model #(.SPREAD(SPREAD), .STEP_NS(50.0)) model (
        .en(en), .trim(trim), .vdd(vdd), .temp(temp), .vref(vref)
    );

    trim_search #(.WAKE_CYCLES(WAKE_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .stored_code(stored_code), .trim(trim), .busy(busy), .done(done)
    );

    // Tester comparator
    assign cmp = STUCK ? STUCK_AT : vref > THRESHOLD;

    // Comparator rule on the settled level
    function automatic bit above(input logic [4:0] value);
        if (STUCK)
            return STUCK_AT;
        return model.level(value, VDD, TEMP) > THRESHOLD;
    endfunction

    // Expected search
    // The result is the largest code the comparator does not report above (0 if
    // none). The pin sequence follows the bit rule separately, so a controller
    // that drifts from either shows up.
    logic [4:0] expected;
    logic [4:0] expected_changes [0:5];
    int         expected_count;
    bit         end_edge_change;

    task automatic plan();
        logic [4:0] value, next;
        logic [4:0] trial_bit;

        expected = 5'd0;
        for (int code = 1; code < 32; code++)
            if (!above(5'(code)))
                expected = 5'(code);

        value = 5'd16;
        trial_bit = 5'd16;
        expected_changes[0] = value;
        expected_count = 1;
        end_edge_change = 1'b0;
        while (trial_bit != 5'd0) begin
            next = (above(value) ? value & ~trial_bit : value) | (trial_bit >> 1);
            if (next != value) begin
                expected_changes[expected_count] = next;
                expected_count++;
                end_edge_change = trial_bit == 5'd1;
            end
            value = next;
            trial_bit = trial_bit >> 1;
        end
    endtask

    // A stored code that the pins never show during the search, so a glitch to it is seen
    function automatic logic [4:0] unused_code(input logic [4:0] preferred);
        bit in_sequence;
        unused_code = preferred;
        for (int step = 0; step < 32; step++) begin
            in_sequence = 1'b0;
            for (int k = 0; k < expected_count; k++)
                if (expected_changes[k] == unused_code)
                    in_sequence = 1'b1;
            if (!in_sequence)
                break;
            unused_code = unused_code + 5'd1;
        end
    endfunction

    // Pin monitor
    // Every change of trim is logged with its time. A pulse of trim equal to
    // stored_code is counted by its edge alone, because a change and its return
    // within one time step leave nothing for a sampling process to see.
    logic [4:0] changes [0:63];
    realtime    change_times [0:63];
    int         change_count;
    int         stored_entries;
    realtime    busy_rose, busy_fell, done_rose;
    logic       at_stored;

    assign at_stored = trim == stored_code;

    always @(trim) begin
        if (change_count < 64) begin
            changes[change_count] = trim;
            change_times[change_count] = $realtime;
        end
        change_count++;
    end

    always @(posedge at_stored)
        stored_entries++;

    always @(posedge busy)
        busy_rose = $realtime;

    always @(negedge busy)
        busy_fell = $realtime;

    always @(posedge done)
        done_rose = $realtime;

    // Search check
    // Called as start is raised, between clock edges. The search must end in
    // exactly SEARCH_CYCLES, with busy falling as done rises, and the pins must
    // show the planned codes and nothing else.
    task automatic check_search(output bit pass, output string detail);
        int cycles;
        bit sequence_ok;
        bit started_at_stored;

        started_at_stored = trim === stored_code;
        change_count = 0;
        stored_entries = 0;
        busy_rose = -1.0;
        busy_fell = -1.0;
        done_rose = -1.0;

        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_CYCLES + 20) begin
            @(posedge clk);
            cycles++;
        end
        repeat (3) @(posedge clk);

        sequence_ok = change_count == expected_count;
        for (int k = 0; k < expected_count && k < change_count; k++)
            if (changes[k] !== expected_changes[k])
                sequence_ok = 1'b0;

        pass = started_at_stored;
        detail = $sformatf("code %0d expected %0d", trim, expected);
        if (!started_at_stored)
            detail = {detail, " stored_code missing before start"};
        if (done !== 1'b1 || busy !== 1'b0) begin
            pass = 1'b0;
            detail = {detail, " not done"};
        end
        if (trim !== expected)
            pass = 1'b0;
        if (busy_fell - busy_rose != SEARCH_CYCLES * PERIOD_NS) begin
            pass = 1'b0;
            detail = {detail, $sformatf(" busy %0.0f ns", busy_fell - busy_rose)};
        end
        if (busy_fell != done_rose) begin
            pass = 1'b0;
            detail = {detail, " busy and done apart"};
        end
        if (!sequence_ok) begin
            pass = 1'b0;
            detail = {detail, $sformatf(" %0d pin changes for %0d", change_count, expected_count)};
        end
        if (end_edge_change && change_count > 0 && change_times[change_count - 1] != done_rose) begin
            pass = 1'b0;
            detail = {detail, " result late"};
        end
        if (stored_entries != 0) begin
            pass = 1'b0;
            detail = {detail, $sformatf(" stored_code shown %0d times", stored_entries)};
        end
    endtask

endmodule


module ctrl_tb;

    localparam int  SEARCHES      = 65;
    localparam real SPREAD_STEP   = 0.0025;
    localparam int  SPECIAL_CASES = 7;
    localparam int  SEARCH_CYCLES = 200 + 5 * 120;

    logic clk = 1'b0;
    always #50 clk = ~clk;

    int cases = 0;
    int failures = 0;
    bit reached [0:31];
    int searches_done = 0;
    int end_edge_searches = 0;
    int end_edge_misses = 0;

    task automatic report(input string name, input bit pass, input string detail);
        cases++;
        if (!pass)
            failures++;
        $display("%-28s %-52s %s", name, detail, pass ? "PASS" : "MISS");
    endtask

    // Wait a number of cycles and land between clock edges
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        @(negedge clk);
    endtask

    // Searches across the untrimmed spread
    // The spread runs from -8 % to +8 % in 0.25 % steps, finer than one LSB
    // (0.42 %), so every final code is reached with room for a refit of the model.
    logic sweep_rst_n = 1'b0;
    logic sweep_en = 1'b0;
    logic sweep_start = 1'b0;

    initial begin
        cycles(5);
        sweep_rst_n = 1'b1;
        cycles(5);
        sweep_en = 1'b1;
        sweep_start = 1'b1;
    end

    for (genvar i = 0; i < SEARCHES; i++) begin : sweep
        localparam real SPREAD = SPREAD_STEP * (i - SEARCHES / 2);

        logic [4:0] stored_code;
        logic [4:0] trim;
        logic       busy, done;

        ctrl_case #(.SPREAD(SPREAD)) run (
            .clk(clk), .rst_n(sweep_rst_n), .en(sweep_en), .start(sweep_start),
            .stored_code(stored_code), .trim(trim), .busy(busy), .done(done)
        );

        initial begin
            bit    pass;
            string detail;

            run.plan();
            stored_code = run.unused_code(~run.expected);
            @(posedge sweep_start);
            run.check_search(pass, detail);
            report($sformatf("search_%02d", i), pass, $sformatf("spread %+.4f %s", SPREAD, detail));

            if (pass)
                reached[trim] = 1'b1;
            if (run.end_edge_change) begin
                end_edge_searches++;
                if (!pass)
                    end_edge_misses++;
            end
            searches_done++;
        end
    end

    // Start already high as reset is released
    logic       held_rst_n = 1'b0;
    logic       held_start = 1'b1;
    logic [4:0] held_stored;
    logic [4:0] held_trim;
    logic       held_busy, held_done;

    ctrl_case held (
        .clk(clk), .rst_n(held_rst_n), .en(1'b1), .start(held_start),
        .stored_code(held_stored), .trim(held_trim), .busy(held_busy), .done(held_done)
    );

    initial begin
        bit    pass, ignored;
        string detail;

        held.plan();
        held_stored = held.unused_code(5'd9);
        cycles(5);
        held_rst_n = 1'b1;

        ignored = 1'b1;
        repeat (400) begin
            @(posedge clk);
            #1;
            if (held_busy !== 1'b0 || held_done !== 1'b0 || held_trim !== held_stored)
                ignored = 1'b0;
        end

        @(negedge clk);
        held_start = 1'b0;
        cycles(5);
        held_start = 1'b1;
        held.check_search(pass, detail);
        report("start_high_at_reset", pass && ignored,
               {ignored ? "ignored, " : "searched at release, ", detail});
    end

    // Start pulsed again during a search
    logic       pulse_rst_n = 1'b0;
    logic       pulse_start = 1'b0;
    logic [4:0] pulse_stored;
    logic [4:0] pulse_trim;
    logic       pulse_busy, pulse_done;

    ctrl_case #(.SPREAD(0.021)) pulse (
        .clk(clk), .rst_n(pulse_rst_n), .en(1'b1), .start(pulse_start),
        .stored_code(pulse_stored), .trim(pulse_trim), .busy(pulse_busy), .done(pulse_done)
    );

    initial begin
        bit         pass, held_result;
        string      detail;
        logic [4:0] result;

        pulse.plan();
        pulse_stored = pulse.unused_code(5'd3);
        cycles(5);
        pulse_rst_n = 1'b1;
        cycles(10);
        pulse_start = 1'b1;

        // The last pulse rises within the final cycle, while busy is still high
        fork
            pulse.check_search(pass, detail);
            begin
                cycles(150);
                pulse_start = 1'b0;
                cycles(3);
                pulse_start = 1'b1;
                cycles(340);
                pulse_start = 1'b0;
                cycles(1);
                pulse_start = 1'b1;
                cycles(300);
                pulse_start = 1'b0;
                cycles(1);
                pulse_start = 1'b1;
            end
        join

        result = pulse_trim;
        held_result = 1'b1;
        repeat (100) begin
            @(posedge clk);
            #1;
            if (pulse_busy !== 1'b0 || pulse_done !== 1'b1 || pulse_trim !== result)
                held_result = 1'b0;
        end
        report("start_pulse_during_search", pass && held_result,
               {detail, held_result ? "" : " restarted"});
    end

    // Reset in mid-search
    logic       mid_rst_n = 1'b0;
    logic       mid_start = 1'b0;
    logic [4:0] mid_stored;
    logic [4:0] mid_trim;
    logic       mid_busy, mid_done;

    ctrl_case #(.SPREAD(-0.033)) mid (
        .clk(clk), .rst_n(mid_rst_n), .en(1'b1), .start(mid_start),
        .stored_code(mid_stored), .trim(mid_trim), .busy(mid_busy), .done(mid_done)
    );

    initial begin
        bit    pass, restored;
        string detail;

        mid.plan();
        mid_stored = mid.unused_code(5'd21);
        cycles(5);
        mid_rst_n = 1'b1;
        cycles(10);
        mid_start = 1'b1;

        // Reset lands 30 ns after an edge, in the third trial, with start still high
        cycles(450);
        @(posedge clk);
        #30;
        restored = mid_busy === 1'b1;
        mid_rst_n = 1'b0;
        #1;
        if (mid_busy !== 1'b0 || mid_done !== 1'b0 || mid_trim !== mid_stored)
            restored = 1'b0;
        cycles(5);
        mid_rst_n = 1'b1;

        repeat (100) begin
            @(posedge clk);
            #1;
            if (mid_busy !== 1'b0 || mid_done !== 1'b0 || mid_trim !== mid_stored)
                restored = 1'b0;
        end

        @(negedge clk);
        mid_start = 1'b0;
        cycles(5);
        mid_start = 1'b1;
        mid.check_search(pass, detail);
        report("reset_mid_search", pass && restored,
               {restored ? "stored code restored, " : "stored code lost, ", detail});
    end

    // Comparator stuck high and stuck low
    logic       stuck_rst_n = 1'b0;
    logic       stuck_start = 1'b0;
    logic [4:0] high_stored, low_stored;
    logic [4:0] high_trim, low_trim;
    logic       high_busy, high_done, low_busy, low_done;

    ctrl_case #(.STUCK(1'b1), .STUCK_AT(1'b1)) stuck_high (
        .clk(clk), .rst_n(stuck_rst_n), .en(1'b1), .start(stuck_start),
        .stored_code(high_stored), .trim(high_trim), .busy(high_busy), .done(high_done)
    );

    ctrl_case #(.STUCK(1'b1), .STUCK_AT(1'b0)) stuck_low (
        .clk(clk), .rst_n(stuck_rst_n), .en(1'b1), .start(stuck_start),
        .stored_code(low_stored), .trim(low_trim), .busy(low_busy), .done(low_done)
    );

    initial begin
        bit    high_pass, low_pass;
        string high_detail, low_detail;

        stuck_high.plan();
        high_stored = stuck_high.unused_code(5'd17);
        stuck_low.plan();
        low_stored = stuck_low.unused_code(5'd2);
        cycles(5);
        stuck_rst_n = 1'b1;
        cycles(10);
        stuck_start = 1'b1;
        fork
            stuck_high.check_search(high_pass, high_detail);
            stuck_low.check_search(low_pass, low_detail);
        join
        report("cmp_stuck_high", high_pass && stuck_high.expected == 5'd0, high_detail);
        report("cmp_stuck_low", low_pass && stuck_low.expected == 5'd31, low_detail);
    end

    // Summary cases and figures
    initial begin
        int  missing;
        bit  covered;

        for (int n = 0; n < 3 * SEARCH_CYCLES && cases < SEARCHES + SPECIAL_CASES - 2; n++)
            @(posedge clk);

        // Every search whose last trial clears bit 0 changes code, busy and done on one edge
        report("end_of_search_edge", end_edge_searches > 0 && end_edge_misses == 0,
               $sformatf("%0d searches change code on the last edge, %0d missed",
                         end_edge_searches, end_edge_misses));

        covered = searches_done == SEARCHES;
        missing = 0;
        for (int code = 0; code < 32; code++)
            if (!reached[code])
                missing++;
        report("code_coverage", covered && missing == 0,
               $sformatf("%0d of 32 final codes reached", 32 - missing));

        if (cases < SEARCHES + SPECIAL_CASES) begin
            $display("%0d cases never reported MISS", SEARCHES + SPECIAL_CASES - cases);
            failures += SEARCHES + SPECIAL_CASES - cases;
            cases = SEARCHES + SPECIAL_CASES;
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
