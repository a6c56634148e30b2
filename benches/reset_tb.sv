`timescale 1ns/1ps

// Reset test of grus_wake_ctrl: unknown inputs around reset, known outputs during and after it
module reset_tb;

    localparam int WINDOW_CYCLES = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic [4:0] stored_code = 5'bx;
    logic       refresh_mode = 1'bx;
    logic       refresh = 1'bx;
    logic       en_in = 1'bx;
    logic [4:0] trim;
    logic       busy, done, en, sample, hold_en, ready, idle;

    always #50 clk = ~clk;

    grus_wake_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .stored_code(stored_code),
        .refresh_mode(refresh_mode), .refresh(refresh), .en_in(en_in),
        .trim(trim), .busy(busy), .done(done),
        .en(en), .sample(sample), .hold_en(hold_en), .ready(ready), .idle(idle)
    );

    // Sequencer timing, read from the RTL's parameters. Exit lasts one cycle more than the wake-up.
    int wake_cycles        = dut.sequencer.WAKE_CYCLES;
    int track_cycles       = dut.sequencer.TRACK_CYCLES;
    int track_first_cycles = dut.sequencer.TRACK_FIRST_CYCLES;
    int exit_cycles        = dut.sequencer.WAKE_CYCLES + 1;

    int unknown_outputs = 0;
    int wrong_trim = 0;
    int wrong_exit = 0;
    int unreached = 0;
    int scenarios = 0;

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        @(negedge clk);
    endtask

    // Outputs seen as unknown, and exit values missed, since the scenario began
    bit seen_unknown [0:7];
    bit exit_wrong;

    task automatic clear_seen();
        for (int k = 0; k < 8; k++)
            seen_unknown[k] = 1'b0;
        exit_wrong = 1'b0;
    endtask

    // Every output must be known, and the sequencer must show exit: core enabled, held output
    // kept, switches open, and neither ready nor idle. trim carries stored_code after reset, so it
    // is judged only once stored_code is known.
    task automatic look();
        logic [7:0] known;
        known = {$isunknown(trim) && !$isunknown(stored_code), $isunknown(busy), $isunknown(done), $isunknown(en),
                 $isunknown(sample), $isunknown(hold_en), $isunknown(ready), $isunknown(idle)};
        for (int k = 0; k < 8; k++)
            if (known[k])
                seen_unknown[k] = 1'b1;
        if ({en, hold_en, sample, ready, idle} !== 5'b11000 || busy !== 1'b0 || done !== 1'b0)
            exit_wrong = 1'b1;
    endtask

    // Reset with every input unknown, checked at once and on every edge, then known inputs
    task automatic unknown_reset(input logic [4:0] stored, input logic start_at_release,
                                 input logic mode_at_release, input logic en_at_release);
        clear_seen();
        rst_n = 1'b0;
        start = 1'bx;
        cmp = 1'bx;
        stored_code = 5'bx;
        refresh_mode = 1'bx;
        refresh = 1'bx;
        en_in = 1'bx;
        #1;
        look();
        repeat (4) begin
            @(posedge clk);
            #1;
            look();
        end
        @(negedge clk);
        stored_code = stored;
        start = start_at_release;
        refresh_mode = mode_at_release;
        refresh = 1'b0;
        en_in = en_at_release;
        cycles(1);
    endtask

    // Release reset between edges and watch the outputs for WINDOW_CYCLES
    // Each output counts once if it is ever x or z during the reset or the window, a trim other
    // than stored_code counts once more, and so do exit values missed.
    task automatic release_and_check(input string name);
        bit trim_wrong;
        int count;

        trim_wrong = 1'b0;
        rst_n = 1'b1;
        for (int n = 0; n <= WINDOW_CYCLES; n++) begin
            if (n > 0)
                @(posedge clk);
            #1;
            look();
            if (trim !== stored_code)
                trim_wrong = 1'b1;
        end

        count = 0;
        for (int k = 0; k < 8; k++)
            count += seen_unknown[k];
        unknown_outputs += count + trim_wrong + exit_wrong;
        wrong_trim += trim_wrong;
        wrong_exit += exit_wrong;
        scenarios++;
        $display("%-28s unknown %0d  trim %-6s stored %-2d  exit %-6s %s", name, count,
                 trim_wrong ? "wrong" : "right", stored_code, exit_wrong ? "wrong" : "right",
                 count == 0 && !trim_wrong && !exit_wrong ? "PASS" : "MISS");
        @(negedge clk);
    endtask

    // Wait out the exit that follows a reset
    task automatic to_continuous();
        cycles(exit_cycles - WINDOW_CYCLES);
    endtask

    // Search with a fixed comparator pattern, cut off after a number of cycles
    task automatic search(input int cut_after);
        logic [15:0] lfsr = 16'hACE1;
        start = 1'b0;
        cycles(3);
        start = 1'b1;
        for (int n = 0; n < cut_after; n++) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            cmp = lfsr[0];
            cycles(1);
        end
    endtask

    // The sequencer must be in the state named before the reset, or the scenario tests nothing
    task automatic reached(input string state_name, input bit sample_want);
        if (dut.sequencer.state.name() != state_name || sample !== sample_want) begin
            unreached++;
            unknown_outputs++;
            $display("%-28s not reached before reset  MISS", state_name);
        end
    endtask

    initial begin
        // Power-up with reset itself unknown
        cycles(3);
        unknown_reset(5'd11, 1'b0, 1'b0, 1'b0);
        release_and_check("power_up");
        to_continuous();

        // start unknown at release, then held high
        unknown_reset(5'd6, 1'bx, 1'b0, 1'b1);
        fork
            release_and_check("start_unknown_at_release");
            begin
                cycles(5);
                start = 1'b1;
            end
        join
        to_continuous();

        // Reset in mid-search, 30 ns after an edge
        search(450);
        if (busy !== 1'b1) begin
            unreached++;
            unknown_outputs++;
            $display("%-28s no search running before reset  MISS", "reset_mid_search");
        end
        @(posedge clk);
        #30;
        unknown_reset(5'd26, 1'b0, 1'b0, 1'b1);
        release_and_check("reset_mid_search");
        to_continuous();

        // Reset after a finished search
        search(1100);
        if (done !== 1'b1) begin
            unknown_outputs++;
            $display("%-28s search unfinished before reset  MISS", "reset_after_done");
        end
        unknown_reset(5'd4, 1'b0, 1'b0, 1'b0);
        release_and_check("reset_after_done");
        to_continuous();

        // Reset in each state of refresh mode, 30 ns after an edge
        refresh_mode = 1'b1;
        cycles(wake_cycles / 2);
        reached("ENTER", 1'b0);
        @(posedge clk);
        #30;
        unknown_reset(5'd13, 1'b0, 1'b1, 1'b0);
        release_and_check("reset_in_enter_wake");

        // Exit leads straight into entry with the mode high
        to_continuous();
        cycles(wake_cycles + track_first_cycles * 3 / 4);
        reached("ENTER", 1'b1);
        @(posedge clk);
        #30;
        unknown_reset(5'd29, 1'b0, 1'b1, 1'b1);
        release_and_check("reset_in_enter_track");

        to_continuous();
        cycles(wake_cycles + track_first_cycles + 50);
        reached("HOLD", 1'b0);
        @(posedge clk);
        #30;
        unknown_reset(5'd1, 1'b0, 1'b1, 1'b0);
        release_and_check("reset_in_hold");

        to_continuous();
        cycles(wake_cycles + track_first_cycles + 50);
        refresh = 1'b1;
        cycles(1);
        refresh = 1'b0;
        cycles(wake_cycles / 2);
        reached("REFRESH", 1'b0);
        @(posedge clk);
        #30;
        unknown_reset(5'd30, 1'b0, 1'b1, 1'b1);
        release_and_check("reset_in_refresh_wake");

        to_continuous();
        cycles(wake_cycles + track_first_cycles + 50);
        refresh = 1'b1;
        cycles(1);
        refresh = 1'b0;
        cycles(wake_cycles + track_cycles / 2);
        reached("REFRESH", 1'b1);
        @(posedge clk);
        #30;
        unknown_reset(5'd17, 1'b0, 1'b1, 1'b0);
        release_and_check("reset_in_refresh_track");

        to_continuous();
        cycles(wake_cycles + track_first_cycles + 50);
        refresh_mode = 1'b0;
        cycles(wake_cycles * 2 / 5);
        reached("EXIT", 1'b0);
        @(posedge clk);
        #30;
        unknown_reset(5'd8, 1'b0, 1'b0, 1'b1);
        release_and_check("reset_in_exit");
        to_continuous();
        reached("CONTINUOUS", 1'b0);

        // Reset pulse of 20 ns between edges, inputs known
        search(300);
        clear_seen();
        stored_code = 5'd19;
        #20;
        rst_n = 1'b0;
        #1;
        look();
        #19;
        release_and_check("short_reset_pulse");

        $display("scenarios = %0d", scenarios);
        $display("wrong_trim = %0d", wrong_trim);
        $display("wrong_exit = %0d", wrong_exit);
        $display("unreached = %0d", unreached);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
