`timescale 1ns/1ps

// Reset test of trim_search: unknown inputs around reset, known outputs after it
module reset_tb;

    localparam int WINDOW_CYCLES = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic [4:0] stored_code = 5'bx;
    logic [4:0] trim;
    logic       busy, done;

    always #50 clk = ~clk;

    trim_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .stored_code(stored_code), .trim(trim), .busy(busy), .done(done)
    );

    int unknown_outputs = 0;
    int wrong_trim = 0;
    int scenarios = 0;

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        @(negedge clk);
    endtask

    // Reset with every input unknown, then known stored_code and start
    task automatic unknown_reset(input logic [4:0] stored, input logic start_at_release);
        rst_n = 1'b0;
        start = 1'bx;
        cmp = 1'bx;
        stored_code = 5'bx;
        cycles(4);
        stored_code = stored;
        start = start_at_release;
        cycles(1);
    endtask

    // Release reset between edges and watch the outputs for WINDOW_CYCLES
    // Each of trim, busy and done counts once if it is ever x or z in the window,
    // and a trim other than stored_code counts once more.
    task automatic release_and_check(input string name);
        bit trim_unknown, busy_unknown, done_unknown, trim_wrong;
        int count;

        trim_unknown = 1'b0;
        busy_unknown = 1'b0;
        done_unknown = 1'b0;
        trim_wrong = 1'b0;

        rst_n = 1'b1;
        for (int n = 0; n <= WINDOW_CYCLES; n++) begin
            if (n > 0)
                @(posedge clk);
            #1;
            if ($isunknown(trim))
                trim_unknown = 1'b1;
            if ($isunknown(busy))
                busy_unknown = 1'b1;
            if ($isunknown(done))
                done_unknown = 1'b1;
            if (trim !== stored_code)
                trim_wrong = 1'b1;
        end

        count = trim_unknown + busy_unknown + done_unknown;
        unknown_outputs += count + trim_wrong;
        wrong_trim += trim_wrong;
        scenarios++;
        $display("%-28s unknown %0d  trim %-6s stored %0d  %s", name, count,
                 trim_wrong ? "wrong" : "right", stored_code,
                 count == 0 && !trim_wrong ? "PASS" : "MISS");
        @(negedge clk);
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

    initial begin
        // Power-up with reset itself unknown
        cycles(3);
        unknown_reset(5'd11, 1'b0);
        release_and_check("power_up");

        // start unknown at release, then held high
        unknown_reset(5'd6, 1'bx);
        fork
            release_and_check("start_unknown_at_release");
            begin
                cycles(5);
                start = 1'b1;
            end
        join

        // Reset in mid-search, 30 ns after an edge
        search(450);
        @(posedge clk);
        #30;
        unknown_reset(5'd26, 1'b0);
        release_and_check("reset_mid_search");

        // Reset after a finished search
        search(820);
        if (done !== 1'b1) begin
            unknown_outputs++;
            $display("%-28s search unfinished before reset  MISS", "reset_after_done");
        end
        unknown_reset(5'd4, 1'b0);
        release_and_check("reset_after_done");

        // Reset pulse of 20 ns between edges, inputs known
        search(300);
        stored_code = 5'd19;
        #20;
        rst_n = 1'b0;
        #20;
        release_and_check("short_reset_pulse");

        $display("scenarios = %0d", scenarios);
        $display("wrong_trim = %0d", wrong_trim);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
