`timescale 1ns/1ps

// One controller on its own model of the reference, with the tester comparator, in continuous mode
module ctrl_case #(
    parameter real   SPREAD        = 0.0,
    parameter bit    STUCK         = 1'b0,
    parameter bit    STUCK_AT      = 1'b0,
    parameter int    WAKE_CYCLES   = 230,
    parameter int    SETTLE_CYCLES = 170
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_in,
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
    logic en, hold_en, sample, ready, idle;

    // Model steps of 50 ns, against its 300 ns settling tau, keep the bench quick
    grus_wake_model #(.SPREAD(SPREAD), .STEP_NS(50.0)) model (
        .en(en), .hold_en(hold_en), .sample(sample), .trim(trim), .vdd(vdd), .temp(temp),
        .vref(vref)
    );

    // The RTL keeps its own search timing, which check_search expects to be WAKE_CYCLES and
    // SETTLE_CYCLES
    grus_wake_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .stored_code(stored_code),
        .refresh_mode(1'b0), .refresh(1'b0), .en_in(en_in),
        .trim(trim), .busy(busy), .done(done),
        .en(en), .sample(sample), .hold_en(hold_en), .ready(ready), .idle(idle)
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


// One controller and model for a sequence of mode changes, requests and resets
// Every output is compared with its expected value 1 ns after each clock edge, and the inputs
// move between edges. While a check asks for the level, vref must stay within 1 LSB of the
// model's settled level at the present code.
module seq_case (
    input logic clk
);

    localparam real THRESHOLD     = 0.60125;
    localparam real LSB_V         = 2.45e-3;
    localparam int  SEARCH_CYCLES = 230 + 5 * 170;

    typedef enum {IN_CONTINUOUS, IN_WAKE, IN_TRACK, IN_RELEASE, IN_HOLD, IN_EXIT} phase_t;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       refresh_mode = 1'b0;
    logic       refresh = 1'b0;
    logic       en_in = 1'b0;
    logic [4:0] stored_code = 5'd16;
    logic [4:0] trim;
    logic       busy, done, en, sample, hold_en, ready, idle, cmp;
    real        vdd = 1.8;
    real        temp = 27.0;
    real        vref;

    grus_wake_model #(.STEP_NS(50.0)) model (
        .en(en), .hold_en(hold_en), .sample(sample), .trim(trim), .vdd(vdd), .temp(temp),
        .vref(vref)
    );

    grus_wake_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .stored_code(stored_code),
        .refresh_mode(refresh_mode), .refresh(refresh), .en_in(en_in),
        .trim(trim), .busy(busy), .done(done),
        .en(en), .sample(sample), .hold_en(hold_en), .ready(ready), .idle(idle)
    );

    assign cmp = vref > THRESHOLD;

    // Sequencer timing, read from the RTL's parameters so that the cases follow them. Exit lasts
    // one cycle more than the wake-up.
    int wake_cycles        = dut.sequencer.WAKE_CYCLES;
    int track_cycles       = dut.sequencer.TRACK_CYCLES;
    int track_first_cycles = dut.sequencer.TRACK_FIRST_CYCLES;
    int exit_cycles        = dut.sequencer.WAKE_CYCLES + 1;

    int    checked = 0;
    int    misses = 0;
    string first_miss = "";
    bit    search_forbidden = 1'b0;

    function automatic logic [4:0] outputs_for(input phase_t phase, input bit ready_want,
                                               input bit idle_want);
        case (phase)
            IN_CONTINUOUS:     return {en_in, 1'b0, 1'b0, 1'b0, idle_want};
            IN_WAKE, IN_EXIT:  return {1'b1, 1'b1, 1'b0, ready_want, 1'b0};
            IN_TRACK:          return {1'b1, 1'b1, 1'b1, ready_want, 1'b0};
            IN_RELEASE:        return {1'b1, 1'b1, 1'b0, 1'b1, 1'b0};
            default:           return {1'b0, 1'b1, 1'b0, 1'b1, idle_want};
        endcase
    endfunction

    task automatic miss(input string detail);
        if (misses == 0)
            first_miss = $sformatf("cycle %0d: %s", checked, detail);
        misses++;
    endtask

    task automatic check_now(input phase_t phase, input bit ready_want, input bit idle_want,
                             input bit at_level);
        logic [4:0] want, got;
        real        error;

        checked++;
        want = outputs_for(phase, ready_want, idle_want);
        got  = {en, hold_en, sample, ready, idle};
        if (got !== want)
            miss($sformatf("%s en hold_en sample ready idle %b, expected %b", phase.name(), got, want));
        if (search_forbidden && busy !== 1'b0)
            miss("a search started in refresh mode");
        error = vref - model.level(trim, vdd, temp);
        if (at_level && (error > LSB_V || error < -LSB_V))
            miss($sformatf("%s vref %.2f mV from its settled level", phase.name(), 1e3 * error));
    endtask

    task automatic expect_cycles(input int count, input phase_t phase, input bit ready_want,
                                 input bit idle_want, input bit at_level);
        repeat (count) begin
            @(posedge clk);
            #1;
            check_now(phase, ready_want, idle_want, at_level);
        end
    endtask

    // Entry from continuous or exit: wake-up, first track, release
    task automatic expect_entry();
        expect_cycles(wake_cycles, IN_WAKE, 1'b0, 1'b0, 1'b0);
        expect_cycles(track_first_cycles, IN_TRACK, 1'b0, 1'b0, 1'b0);
        expect_cycles(1, IN_RELEASE, 1'b1, 1'b0, 1'b1);
    endtask

    // Refresh from hold
    task automatic expect_refresh();
        expect_cycles(wake_cycles, IN_WAKE, 1'b1, 1'b0, 1'b1);
        expect_cycles(track_cycles, IN_TRACK, 1'b1, 1'b0, 1'b1);
        expect_cycles(1, IN_RELEASE, 1'b1, 1'b0, 1'b1);
    endtask

    // Inputs, changed between edges
    // idle follows the mode and a request at once, so that the clock can be restarted for them.
    task automatic set_mode(input logic value);
        @(negedge clk);
        refresh_mode = value;
        #1;
        if (hold_en === 1'b0 && idle !== (!value && busy === 1'b0))
            miss("idle did not follow the mode in continuous");
        if (hold_en === 1'b1 && en === 1'b0 && !value && idle !== 1'b0)
            miss("idle stayed high as the mode fell in hold");
    endtask

    task automatic set_en_in(input logic value);
        @(negedge clk);
        en_in = value;
    endtask

    task automatic set_start(input logic value);
        @(negedge clk);
        start = value;
    endtask

    // A request is one cycle long
    task automatic request();
        @(negedge clk);
        refresh = 1'b1;
        #1;
        if (hold_en === 1'b1 && en === 1'b0 && idle !== 1'b0)
            miss("idle stayed high as a request arrived in hold");
        fork
            begin
                @(negedge clk);
                refresh = 1'b0;
            end
        join_none
    endtask

    // Power-up: reset with known inputs, released between edges
    task automatic power_up(input logic en_value, input logic mode_value);
        en_in = en_value;
        refresh_mode = mode_value;
        @(negedge clk);
        #1;
        check_now(IN_EXIT, 1'b0, 1'b0, 1'b0);
        expect_cycles(3, IN_EXIT, 1'b0, 1'b0, 1'b0);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Reset of three cycles between edges, then exit to its end
    // The outputs must move at once, with no clock edge. The mode may change during the reset.
    task automatic reset_now(input bit at_level, input logic mode_value);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_now(IN_EXIT, 1'b0, 1'b0, at_level);
        refresh_mode = mode_value;
        expect_cycles(3, IN_EXIT, 1'b0, 1'b0, at_level);
        @(negedge clk);
        rst_n = 1'b1;
        expect_cycles(exit_cycles - 1, IN_EXIT, 1'b0, 1'b0, at_level);
    endtask

    // Continuous until the running search ends, with its result
    // idle stays low while the search runs, and after it only with the mode low.
    task automatic expect_search_end();
        logic [4:0] expected;
        int         count;

        expected = 5'd0;
        for (int code = 1; code < 32; code++)
            if (model.level(5'(code), vdd, temp) <= THRESHOLD)
                expected = 5'(code);

        count = 0;
        while (done !== 1'b1 && count < SEARCH_CYCLES + 10) begin
            @(posedge clk);
            #1;
            count++;
            check_now(IN_CONTINUOUS, 1'b0, done === 1'b1 && !refresh_mode, 1'b0);
        end
        if (done !== 1'b1)
            miss("search never ended");
        else if (trim !== expected)
            miss($sformatf("search ended at code %0d, expected %0d", trim, expected));
    endtask

endmodule


module ctrl_tb;

    localparam int  SEARCHES       = 65;
    localparam real SPREAD_STEP    = 0.0025;
    localparam int  SPECIAL_CASES  = 7;
    localparam int  SEQUENCE_CASES = 20;
    localparam int  ALL_CASES      = SEARCHES + SPECIAL_CASES + SEQUENCE_CASES;
    localparam int  SEARCH_CYCLES  = 230 + 5 * 170;

    logic clk = 1'b0;
    always #50 clk = ~clk;

    // Sequencer timing, as in every seq_case. Reset passes through the sequencer's exit, and a
    // search can start once it has ended.
    int wake_cycles        = round_trip.dut.sequencer.WAKE_CYCLES;
    int track_cycles       = round_trip.dut.sequencer.TRACK_CYCLES;
    int track_first_cycles = round_trip.dut.sequencer.TRACK_FIRST_CYCLES;
    int exit_cycles        = round_trip.dut.sequencer.WAKE_CYCLES + 1;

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
        cycles(exit_cycles + 5);
        sweep_en = 1'b1;
        sweep_start = 1'b1;
    end

    for (genvar i = 0; i < SEARCHES; i++) begin : sweep
        localparam real SPREAD = SPREAD_STEP * (i - SEARCHES / 2);

        logic [4:0] stored_code;
        logic [4:0] trim;
        logic       busy, done;

        ctrl_case #(.SPREAD(SPREAD)) run (
            .clk(clk), .rst_n(sweep_rst_n), .en_in(sweep_en), .start(sweep_start),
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
        .clk(clk), .rst_n(held_rst_n), .en_in(1'b1), .start(held_start),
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
        .clk(clk), .rst_n(pulse_rst_n), .en_in(1'b1), .start(pulse_start),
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
        cycles(exit_cycles + 10);
        pulse_start = 1'b1;

        // The last pulse rises five cycles before the search ends, while busy is still high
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
                cycles(SEARCH_CYCLES - 500);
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
        .clk(clk), .rst_n(mid_rst_n), .en_in(1'b1), .start(mid_start),
        .stored_code(mid_stored), .trim(mid_trim), .busy(mid_busy), .done(mid_done)
    );

    initial begin
        bit    pass, restored;
        string detail;

        mid.plan();
        mid_stored = mid.unused_code(5'd21);
        cycles(5);
        mid_rst_n = 1'b1;
        cycles(exit_cycles + 10);
        mid_start = 1'b1;

        // Reset lands 30 ns after an edge, in the third trial, with start still high
        cycles(650);
        @(posedge clk);
        #30;
        restored = mid_busy === 1'b1;
        mid_rst_n = 1'b0;
        #1;
        if (mid_busy !== 1'b0 || mid_done !== 1'b0 || mid_trim !== mid_stored)
            restored = 1'b0;
        cycles(5);
        mid_rst_n = 1'b1;

        repeat (exit_cycles + 10) begin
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
        .clk(clk), .rst_n(stuck_rst_n), .en_in(1'b1), .start(stuck_start),
        .stored_code(high_stored), .trim(high_trim), .busy(high_busy), .done(high_done)
    );

    ctrl_case #(.STUCK(1'b1), .STUCK_AT(1'b0)) stuck_low (
        .clk(clk), .rst_n(stuck_rst_n), .en_in(1'b1), .start(stuck_start),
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
        cycles(exit_cycles + 10);
        stuck_start = 1'b1;
        fork
            stuck_high.check_search(high_pass, high_detail);
            stuck_low.check_search(low_pass, low_detail);
        join
        report("cmp_stuck_high", high_pass && stuck_high.expected == 5'd0, high_detail);
        report("cmp_stuck_low", low_pass && stuck_low.expected == 5'd31, low_detail);
    end

    // Sequencer cases
    // Each case reports the cycles it checked and its first miss. The mode is read at the end of
    // every step, so a mode that falls during entry or a refresh lets the step finish and then
    // exits, and a reset always passes through exit.
    `define SEQUENCE_REPORT(name, run) \
        report(name, run.misses == 0, $sformatf("%0d cycles %s", run.checked, run.first_miss))

    // Entry, hold, refresh and exit, with a request in continuous that must be dropped and en_in
    // moving in hold
    seq_case round_trip (.clk(clk));

    initial begin
        round_trip.power_up(1'b0, 1'b0);
        round_trip.expect_cycles(wake_cycles, round_trip.IN_EXIT, 1'b0, 1'b0, 1'b0);
        round_trip.expect_cycles(20, round_trip.IN_CONTINUOUS, 1'b0, 1'b1, 1'b0);
        round_trip.request();
        round_trip.expect_cycles(20, round_trip.IN_CONTINUOUS, 1'b0, 1'b1, 1'b0);
        round_trip.set_mode(1'b1);
        round_trip.expect_entry();
        round_trip.expect_cycles(20, round_trip.IN_HOLD, 1'b1, 1'b1, 1'b1);
        round_trip.set_en_in(1'b1);
        round_trip.expect_cycles(20, round_trip.IN_HOLD, 1'b1, 1'b1, 1'b1);
        round_trip.request();
        round_trip.expect_cycles(1, round_trip.IN_HOLD, 1'b1, 1'b0, 1'b1);
        round_trip.expect_refresh();
        round_trip.expect_cycles(20, round_trip.IN_HOLD, 1'b1, 1'b1, 1'b1);
        round_trip.set_mode(1'b0);
        round_trip.expect_cycles(exit_cycles, round_trip.IN_EXIT, 1'b1, 1'b0, 1'b1);
        round_trip.expect_cycles(50, round_trip.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("refresh_round_trip", round_trip);
    end

    // Mode falling in the wake-up and in the track of entry
    seq_case fall_enter_wake (.clk(clk));

    initial begin
        fall_enter_wake.power_up(1'b1, 1'b0);
        fall_enter_wake.expect_cycles(wake_cycles, fall_enter_wake.IN_EXIT, 1'b0, 1'b0, 1'b0);
        fall_enter_wake.expect_cycles(10, fall_enter_wake.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        fall_enter_wake.set_mode(1'b1);
        fall_enter_wake.expect_cycles(wake_cycles / 2, fall_enter_wake.IN_WAKE, 1'b0, 1'b0, 1'b0);
        fall_enter_wake.set_mode(1'b0);
        fall_enter_wake.expect_cycles(wake_cycles - wake_cycles / 2,
                                      fall_enter_wake.IN_WAKE, 1'b0, 1'b0, 1'b0);
        fall_enter_wake.expect_cycles(track_first_cycles,
                                      fall_enter_wake.IN_TRACK, 1'b0, 1'b0, 1'b0);
        fall_enter_wake.expect_cycles(1, fall_enter_wake.IN_RELEASE, 1'b1, 1'b0, 1'b1);
        fall_enter_wake.expect_cycles(exit_cycles, fall_enter_wake.IN_EXIT, 1'b1, 1'b0, 1'b1);
        fall_enter_wake.expect_cycles(20, fall_enter_wake.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("mode_fall_enter_wake", fall_enter_wake);
    end

    seq_case fall_enter_track (.clk(clk));

    initial begin
        fall_enter_track.power_up(1'b1, 1'b0);
        fall_enter_track.expect_cycles(wake_cycles, fall_enter_track.IN_EXIT, 1'b0, 1'b0, 1'b0);
        fall_enter_track.expect_cycles(10, fall_enter_track.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        fall_enter_track.set_mode(1'b1);
        fall_enter_track.expect_cycles(wake_cycles, fall_enter_track.IN_WAKE, 1'b0, 1'b0, 1'b0);
        fall_enter_track.expect_cycles(track_first_cycles / 2,
                                       fall_enter_track.IN_TRACK, 1'b0, 1'b0, 1'b0);
        fall_enter_track.set_mode(1'b0);
        fall_enter_track.expect_cycles(track_first_cycles - track_first_cycles / 2,
                                       fall_enter_track.IN_TRACK, 1'b0, 1'b0, 1'b0);
        fall_enter_track.expect_cycles(1, fall_enter_track.IN_RELEASE, 1'b1, 1'b0, 1'b1);
        fall_enter_track.expect_cycles(exit_cycles, fall_enter_track.IN_EXIT, 1'b1, 1'b0, 1'b1);
        fall_enter_track.expect_cycles(20, fall_enter_track.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("mode_fall_enter_track", fall_enter_track);
    end

    // Mode falling in hold one cycle after a request: the exit wins and the request is dropped,
    // so the next entry holds with no refresh
    seq_case fall_hold (.clk(clk));

    initial begin
        fall_hold.power_up(1'b1, 1'b1);
        fall_hold.expect_cycles(wake_cycles, fall_hold.IN_EXIT, 1'b0, 1'b0, 1'b0);
        fall_hold.expect_entry();
        fall_hold.expect_cycles(20, fall_hold.IN_HOLD, 1'b1, 1'b1, 1'b1);
        fall_hold.request();
        fall_hold.expect_cycles(1, fall_hold.IN_HOLD, 1'b1, 1'b0, 1'b1);
        fall_hold.set_mode(1'b0);
        fall_hold.expect_cycles(exit_cycles, fall_hold.IN_EXIT, 1'b1, 1'b0, 1'b1);
        fall_hold.expect_cycles(20, fall_hold.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        fall_hold.set_mode(1'b1);
        fall_hold.expect_entry();
        fall_hold.expect_cycles(30, fall_hold.IN_HOLD, 1'b1, 1'b1, 1'b1);
        `SEQUENCE_REPORT("mode_fall_hold", fall_hold);
    end

    // Mode falling in the wake-up and in the track of a refresh
    seq_case fall_refresh_wake (.clk(clk));

    initial begin
        fall_refresh_wake.power_up(1'b1, 1'b1);
        fall_refresh_wake.expect_cycles(wake_cycles, fall_refresh_wake.IN_EXIT, 1'b0, 1'b0, 1'b0);
        fall_refresh_wake.expect_entry();
        fall_refresh_wake.expect_cycles(20, fall_refresh_wake.IN_HOLD, 1'b1, 1'b1, 1'b1);
        fall_refresh_wake.request();
        fall_refresh_wake.expect_cycles(1, fall_refresh_wake.IN_HOLD, 1'b1, 1'b0, 1'b1);
        fall_refresh_wake.expect_cycles(wake_cycles / 2,
                                        fall_refresh_wake.IN_WAKE, 1'b1, 1'b0, 1'b1);
        fall_refresh_wake.set_mode(1'b0);
        fall_refresh_wake.expect_cycles(wake_cycles - wake_cycles / 2,
                                        fall_refresh_wake.IN_WAKE, 1'b1, 1'b0, 1'b1);
        fall_refresh_wake.expect_cycles(track_cycles, fall_refresh_wake.IN_TRACK, 1'b1, 1'b0, 1'b1);
        fall_refresh_wake.expect_cycles(1, fall_refresh_wake.IN_RELEASE, 1'b1, 1'b0, 1'b1);
        fall_refresh_wake.expect_cycles(exit_cycles, fall_refresh_wake.IN_EXIT, 1'b1, 1'b0, 1'b1);
        fall_refresh_wake.expect_cycles(20, fall_refresh_wake.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("mode_fall_refresh_wake", fall_refresh_wake);
    end

    seq_case fall_refresh_track (.clk(clk));

    initial begin
        fall_refresh_track.power_up(1'b1, 1'b1);
        fall_refresh_track.expect_cycles(wake_cycles, fall_refresh_track.IN_EXIT, 1'b0, 1'b0, 1'b0);
        fall_refresh_track.expect_entry();
        fall_refresh_track.expect_cycles(20, fall_refresh_track.IN_HOLD, 1'b1, 1'b1, 1'b1);
        fall_refresh_track.request();
        fall_refresh_track.expect_cycles(1, fall_refresh_track.IN_HOLD, 1'b1, 1'b0, 1'b1);
        fall_refresh_track.expect_cycles(wake_cycles, fall_refresh_track.IN_WAKE, 1'b1, 1'b0, 1'b1);
        fall_refresh_track.expect_cycles(track_cycles / 2,
                                         fall_refresh_track.IN_TRACK, 1'b1, 1'b0, 1'b1);
        fall_refresh_track.set_mode(1'b0);
        fall_refresh_track.expect_cycles(track_cycles - track_cycles / 2,
                                         fall_refresh_track.IN_TRACK, 1'b1, 1'b0, 1'b1);
        fall_refresh_track.expect_cycles(1, fall_refresh_track.IN_RELEASE, 1'b1, 1'b0, 1'b1);
        fall_refresh_track.expect_cycles(exit_cycles, fall_refresh_track.IN_EXIT, 1'b1, 1'b0, 1'b1);
        fall_refresh_track.expect_cycles(20, fall_refresh_track.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("mode_fall_refresh_track", fall_refresh_track);
    end

    // Mode high through reset, then falling in exit
    seq_case fall_exit (.clk(clk));

    initial begin
        fall_exit.power_up(1'b1, 1'b1);
        fall_exit.expect_cycles(wake_cycles / 2, fall_exit.IN_EXIT, 1'b0, 1'b0, 1'b0);
        fall_exit.set_mode(1'b0);
        fall_exit.expect_cycles(wake_cycles - wake_cycles / 2, fall_exit.IN_EXIT, 1'b0, 1'b0, 1'b0);
        fall_exit.expect_cycles(20, fall_exit.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("mode_fall_exit", fall_exit);
    end

    // Mode high through reset: exit leads straight into entry
    seq_case high_at_reset (.clk(clk));

    initial begin
        high_at_reset.power_up(1'b0, 1'b1);
        high_at_reset.expect_cycles(wake_cycles, high_at_reset.IN_EXIT, 1'b0, 1'b0, 1'b0);
        high_at_reset.expect_entry();
        high_at_reset.expect_cycles(20, high_at_reset.IN_HOLD, 1'b1, 1'b1, 1'b1);
        high_at_reset.request();
        high_at_reset.expect_cycles(1, high_at_reset.IN_HOLD, 1'b1, 1'b0, 1'b1);
        high_at_reset.expect_refresh();
        high_at_reset.expect_cycles(20, high_at_reset.IN_HOLD, 1'b1, 1'b1, 1'b1);
        `SEQUENCE_REPORT("mode_high_through_reset", high_at_reset);
    end

    // Mode rising during a search: entry waits for the search to end
    seq_case high_in_search (.clk(clk));

    initial begin
        high_in_search.power_up(1'b1, 1'b0);
        high_in_search.expect_cycles(wake_cycles, high_in_search.IN_EXIT, 1'b0, 1'b0, 1'b0);
        high_in_search.expect_cycles(10, high_in_search.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        high_in_search.set_start(1'b1);
        high_in_search.expect_cycles(300, high_in_search.IN_CONTINUOUS, 1'b0, 1'b0, 1'b0);
        high_in_search.set_mode(1'b1);
        high_in_search.expect_search_end();
        high_in_search.expect_entry();
        high_in_search.expect_cycles(20, high_in_search.IN_HOLD, 1'b1, 1'b1, 1'b1);
        `SEQUENCE_REPORT("mode_high_during_search", high_in_search);
    end

    // Mode pulsed high and low again during a search: no entry
    seq_case pulse_in_search (.clk(clk));

    initial begin
        pulse_in_search.power_up(1'b1, 1'b0);
        pulse_in_search.expect_cycles(wake_cycles, pulse_in_search.IN_EXIT, 1'b0, 1'b0, 1'b0);
        pulse_in_search.expect_cycles(10, pulse_in_search.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        pulse_in_search.set_start(1'b1);
        pulse_in_search.expect_cycles(300, pulse_in_search.IN_CONTINUOUS, 1'b0, 1'b0, 1'b0);
        pulse_in_search.set_mode(1'b1);
        pulse_in_search.expect_cycles(100, pulse_in_search.IN_CONTINUOUS, 1'b0, 1'b0, 1'b0);
        pulse_in_search.set_mode(1'b0);
        pulse_in_search.expect_search_end();
        pulse_in_search.expect_cycles(20, pulse_in_search.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("mode_pulse_during_search", pulse_in_search);
    end

    // start in refresh mode is ignored, also once the mode has fallen, until it has been low
    seq_case start_in_mode (.clk(clk));

    initial begin
        start_in_mode.power_up(1'b1, 1'b1);
        start_in_mode.search_forbidden = 1'b1;
        start_in_mode.expect_cycles(wake_cycles, start_in_mode.IN_EXIT, 1'b0, 1'b0, 1'b0);
        start_in_mode.expect_entry();
        start_in_mode.expect_cycles(20, start_in_mode.IN_HOLD, 1'b1, 1'b1, 1'b1);
        start_in_mode.set_start(1'b1);
        start_in_mode.expect_cycles(20, start_in_mode.IN_HOLD, 1'b1, 1'b1, 1'b1);
        start_in_mode.set_mode(1'b0);
        start_in_mode.expect_cycles(exit_cycles, start_in_mode.IN_EXIT, 1'b1, 1'b0, 1'b1);
        start_in_mode.expect_cycles(50, start_in_mode.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        start_in_mode.set_start(1'b0);
        start_in_mode.expect_cycles(5, start_in_mode.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        start_in_mode.search_forbidden = 1'b0;
        start_in_mode.set_start(1'b1);
        start_in_mode.expect_search_end();
        `SEQUENCE_REPORT("start_in_refresh_mode", start_in_mode);
    end

    // Requests during a refresh and during entry are served after it
    seq_case request_in_refresh (.clk(clk));

    initial begin
        request_in_refresh.power_up(1'b1, 1'b1);
        request_in_refresh.expect_cycles(wake_cycles, request_in_refresh.IN_EXIT, 1'b0, 1'b0, 1'b0);
        request_in_refresh.expect_entry();
        request_in_refresh.expect_cycles(20, request_in_refresh.IN_HOLD, 1'b1, 1'b1, 1'b1);
        request_in_refresh.request();
        request_in_refresh.expect_cycles(1, request_in_refresh.IN_HOLD, 1'b1, 1'b0, 1'b1);
        request_in_refresh.expect_cycles(wake_cycles / 2,
                                         request_in_refresh.IN_WAKE, 1'b1, 1'b0, 1'b1);
        request_in_refresh.request();
        request_in_refresh.expect_cycles(wake_cycles - wake_cycles / 2,
                                         request_in_refresh.IN_WAKE, 1'b1, 1'b0, 1'b1);
        request_in_refresh.expect_cycles(track_cycles,
                                         request_in_refresh.IN_TRACK, 1'b1, 1'b0, 1'b1);
        request_in_refresh.expect_cycles(1, request_in_refresh.IN_RELEASE, 1'b1, 1'b0, 1'b1);
        request_in_refresh.expect_cycles(1, request_in_refresh.IN_HOLD, 1'b1, 1'b0, 1'b1);
        request_in_refresh.expect_refresh();
        request_in_refresh.expect_cycles(30, request_in_refresh.IN_HOLD, 1'b1, 1'b1, 1'b1);
        `SEQUENCE_REPORT("request_during_refresh", request_in_refresh);
    end

    seq_case request_in_entry (.clk(clk));

    initial begin
        request_in_entry.power_up(1'b1, 1'b0);
        request_in_entry.expect_cycles(wake_cycles, request_in_entry.IN_EXIT, 1'b0, 1'b0, 1'b0);
        request_in_entry.expect_cycles(10, request_in_entry.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        request_in_entry.set_mode(1'b1);
        request_in_entry.expect_cycles(wake_cycles, request_in_entry.IN_WAKE, 1'b0, 1'b0, 1'b0);
        request_in_entry.expect_cycles(track_first_cycles / 2,
                                       request_in_entry.IN_TRACK, 1'b0, 1'b0, 1'b0);
        request_in_entry.request();
        request_in_entry.expect_cycles(track_first_cycles - track_first_cycles / 2,
                                       request_in_entry.IN_TRACK, 1'b0, 1'b0, 1'b0);
        request_in_entry.expect_cycles(1, request_in_entry.IN_RELEASE, 1'b1, 1'b0, 1'b1);
        request_in_entry.expect_cycles(1, request_in_entry.IN_HOLD, 1'b1, 1'b0, 1'b1);
        request_in_entry.expect_refresh();
        request_in_entry.expect_cycles(30, request_in_entry.IN_HOLD, 1'b1, 1'b1, 1'b1);
        `SEQUENCE_REPORT("request_during_entry", request_in_entry);
    end

    // Reset in every state
    // A reset in hold or in a refresh keeps the held level through exit. The mode is lowered
    // during some of the resets and kept high in others, which then enter again.
    seq_case reset_continuous (.clk(clk));

    initial begin
        reset_continuous.power_up(1'b1, 1'b0);
        reset_continuous.expect_cycles(wake_cycles, reset_continuous.IN_EXIT, 1'b0, 1'b0, 1'b0);
        reset_continuous.expect_cycles(20, reset_continuous.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        reset_continuous.reset_now(1'b0, 1'b0);
        reset_continuous.expect_cycles(20, reset_continuous.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("reset_in_continuous", reset_continuous);
    end

    seq_case reset_enter_wake (.clk(clk));

    initial begin
        reset_enter_wake.power_up(1'b1, 1'b0);
        reset_enter_wake.expect_cycles(wake_cycles, reset_enter_wake.IN_EXIT, 1'b0, 1'b0, 1'b0);
        reset_enter_wake.expect_cycles(10, reset_enter_wake.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        reset_enter_wake.set_mode(1'b1);
        reset_enter_wake.expect_cycles(wake_cycles / 2, reset_enter_wake.IN_WAKE, 1'b0, 1'b0, 1'b0);
        reset_enter_wake.reset_now(1'b0, 1'b1);
        reset_enter_wake.expect_entry();
        reset_enter_wake.expect_cycles(20, reset_enter_wake.IN_HOLD, 1'b1, 1'b1, 1'b1);
        `SEQUENCE_REPORT("reset_in_enter_wake", reset_enter_wake);
    end

    seq_case reset_enter_track (.clk(clk));

    initial begin
        reset_enter_track.power_up(1'b1, 1'b0);
        reset_enter_track.expect_cycles(wake_cycles, reset_enter_track.IN_EXIT, 1'b0, 1'b0, 1'b0);
        reset_enter_track.expect_cycles(10, reset_enter_track.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        reset_enter_track.set_mode(1'b1);
        reset_enter_track.expect_cycles(wake_cycles, reset_enter_track.IN_WAKE, 1'b0, 1'b0, 1'b0);
        reset_enter_track.expect_cycles(track_first_cycles * 3 / 4,
                                        reset_enter_track.IN_TRACK, 1'b0, 1'b0, 1'b0);
        reset_enter_track.reset_now(1'b0, 1'b0);
        reset_enter_track.expect_cycles(20, reset_enter_track.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("reset_in_enter_track", reset_enter_track);
    end

    seq_case reset_hold (.clk(clk));

    initial begin
        reset_hold.power_up(1'b1, 1'b1);
        reset_hold.expect_cycles(wake_cycles, reset_hold.IN_EXIT, 1'b0, 1'b0, 1'b0);
        reset_hold.expect_entry();
        reset_hold.expect_cycles(40, reset_hold.IN_HOLD, 1'b1, 1'b1, 1'b1);
        reset_hold.reset_now(1'b1, 1'b0);
        reset_hold.expect_cycles(20, reset_hold.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("reset_in_hold", reset_hold);
    end

    seq_case reset_refresh_wake (.clk(clk));

    initial begin
        reset_refresh_wake.power_up(1'b1, 1'b1);
        reset_refresh_wake.expect_cycles(wake_cycles, reset_refresh_wake.IN_EXIT, 1'b0, 1'b0, 1'b0);
        reset_refresh_wake.expect_entry();
        reset_refresh_wake.expect_cycles(20, reset_refresh_wake.IN_HOLD, 1'b1, 1'b1, 1'b1);
        reset_refresh_wake.request();
        reset_refresh_wake.expect_cycles(1, reset_refresh_wake.IN_HOLD, 1'b1, 1'b0, 1'b1);
        reset_refresh_wake.expect_cycles(wake_cycles * 2 / 5,
                                         reset_refresh_wake.IN_WAKE, 1'b1, 1'b0, 1'b1);
        reset_refresh_wake.reset_now(1'b1, 1'b1);
        reset_refresh_wake.expect_entry();
        reset_refresh_wake.expect_cycles(20, reset_refresh_wake.IN_HOLD, 1'b1, 1'b1, 1'b1);
        `SEQUENCE_REPORT("reset_in_refresh_wake", reset_refresh_wake);
    end

    seq_case reset_refresh_track (.clk(clk));

    initial begin
        reset_refresh_track.power_up(1'b1, 1'b1);
        reset_refresh_track.expect_cycles(wake_cycles,
                                          reset_refresh_track.IN_EXIT, 1'b0, 1'b0, 1'b0);
        reset_refresh_track.expect_entry();
        reset_refresh_track.expect_cycles(20, reset_refresh_track.IN_HOLD, 1'b1, 1'b1, 1'b1);
        reset_refresh_track.request();
        reset_refresh_track.expect_cycles(1, reset_refresh_track.IN_HOLD, 1'b1, 1'b0, 1'b1);
        reset_refresh_track.expect_cycles(wake_cycles,
                                          reset_refresh_track.IN_WAKE, 1'b1, 1'b0, 1'b1);
        reset_refresh_track.expect_cycles(track_cycles / 2,
                                          reset_refresh_track.IN_TRACK, 1'b1, 1'b0, 1'b1);
        reset_refresh_track.reset_now(1'b1, 1'b0);
        reset_refresh_track.expect_cycles(20, reset_refresh_track.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("reset_in_refresh_track", reset_refresh_track);
    end

    seq_case reset_exit (.clk(clk));

    initial begin
        reset_exit.power_up(1'b1, 1'b1);
        reset_exit.expect_cycles(wake_cycles, reset_exit.IN_EXIT, 1'b0, 1'b0, 1'b0);
        reset_exit.expect_entry();
        reset_exit.expect_cycles(20, reset_exit.IN_HOLD, 1'b1, 1'b1, 1'b1);
        reset_exit.set_mode(1'b0);
        reset_exit.expect_cycles(wake_cycles * 3 / 5, reset_exit.IN_EXIT, 1'b1, 1'b0, 1'b1);
        reset_exit.reset_now(1'b1, 1'b0);
        reset_exit.expect_cycles(20, reset_exit.IN_CONTINUOUS, 1'b0, 1'b1, 1'b1);
        `SEQUENCE_REPORT("reset_in_exit", reset_exit);
    end

    // Summary cases and figures
    initial begin
        int  missing;
        bit  covered;

        for (int n = 0; n < 4 * SEARCH_CYCLES && cases < ALL_CASES - 2; n++)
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

        if (cases < ALL_CASES) begin
            $display("%0d cases never reported MISS", ALL_CASES - cases);
            failures += ALL_CASES - cases;
            cases = ALL_CASES;
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
