`timescale 1ns/1ps

// Model bench: settled levels at every code, then one wake-up
module model_tb;

    logic       en, hold_en, sample;
    logic [4:0] trim;
    real        vdd, temp, vref;
    real        run_vdd, run_temp, enabled_at;

    grus_wake_model dut (
        .en(en), .hold_en(hold_en), .sample(sample), .trim(trim), .vdd(vdd), .temp(temp), .vref(vref)
    );

    task automatic levels(input string label);
        for (int code = 0; code < 32; code++) begin
            trim = code[4:0];
            #5000;
            $display("%s %0d %.9f", label, code, vref);
        end
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", run_vdd) || !$value$plusargs("temp=%f", run_temp))
            $fatal(1, "model_tb needs +vdd= and +temp=");

        // Settled levels at the run's supply and temperature, then at 27 C and 1.8 V
        en      = 1'b1;
        hold_en = 1'b0;
        sample  = 1'b0;
        trim    = 5'd0;
        vdd  = run_vdd;
        temp = run_temp;
        #20000;
        levels("level");
        vdd  = 1.8;
        temp = 27.0;
        levels("level27");

        // Wake-up from a settled power-down at code 16
        vdd  = run_vdd;
        temp = run_temp;
        trim = 5'd16;
        en   = 1'b0;
        #20000;
        en = 1'b1;
        enabled_at = $realtime;
        repeat (1400) begin
            #10;
            $display("wake %.1f %.9f", $realtime - enabled_at, vref);
        end

        // Entry from power-down and 1 ms of hold, timed as the model bench's refresh deck
        en = 1'b0;
        #20000;
        en      = 1'b1;
        hold_en = 1'b1;
        #6200;
        sample = 1'b1;
        #31900;
        $display("tracked %.9f", vref);
        #100;
        sample = 1'b0;
        #100;
        en = 1'b0;
        #999900;
        $display("held %.9f", vref);
        $finish;
    end

endmodule
