`timescale 1ns/1ps

// Known answers for the real-number model, in Icarus and in Verilator
module model_sim_tb;

    // Round parameters, so that every answer below can be worked by hand
    localparam real VBG          = 1.25;
    localparam real VBG_TC1      = 2.0e-5;
    localparam real VBG_TC2      = -5.0e-7;
    localparam real RES_TC1      = 5.0e-4;
    localparam real RES_TC2      = 1.0e-6;
    localparam real R2           = 250.0e3;
    localparam real R3           = 115.0e3;
    localparam real RTRIM0       = 2500.0;
    localparam real RTRIM0_TC1   = 5.5e-4;
    localparam real RLSB         = 500.0;
    localparam real RLSB_TC1     = 4.5e-4;
    localparam real SUPPLY_GAIN  = 1.0e-3;
    localparam real EARLY_V      = 40.0;
    localparam real EARLY_TC1    = 1.5e-3;
    localparam real LOAD_F       = 2.0e-12;
    localparam real C_HOLD_F     = 10.0e-12;
    localparam real TRACK_TAU_NS = 1500.0;
    localparam real HOLD_STEP_V  = -0.1e-3;
    localparam real DROOP_27     = 0.02;
    localparam real DOUBLING_C   = 10.0;
    localparam real STEP_NS      = 10.0;

    logic       en = 1'b0;
    logic       hold_en = 1'b0;
    logic       sample = 1'b0;
    logic [4:0] trim = 5'd16;
    real        vdd = 1.8;
    real        temp = 27.0;
    real        vref;

    grus_wake_model #(
        .VBG(VBG), .VBG_TC1(VBG_TC1), .VBG_TC2(VBG_TC2), .VBG_TC3(0.0),
        .RES_TC1(RES_TC1), .RES_TC2(RES_TC2), .R2(R2), .R3(R3),
        .RTRIM0(RTRIM0), .RTRIM0_TC1(RTRIM0_TC1), .RTRIM0_TC2(0.0),
        .RLSB(RLSB), .RLSB_TC1(RLSB_TC1), .RLSB_TC2(0.0),
        .SUPPLY_GAIN(SUPPLY_GAIN), .EARLY_V(EARLY_V), .EARLY_TC1(EARLY_TC1), .EARLY_TC2(0.0),
        .SPREAD(0.0), .WAKE_DELAY_NS(800.0), .SETTLE_TAU_NS(300.0), .OVERSHOOT(0.0),
        .LOAD_F(LOAD_F), .C_HOLD_F(C_HOLD_F), .TRACK_TAU_NS(TRACK_TAU_NS),
        .HOLD_STEP_V(HOLD_STEP_V), .DROOP_27(DROOP_27), .DROOP_DOUBLING_C(DOUBLING_C),
        .STEP_NS(STEP_NS)
    ) dut (
        .en(en), .hold_en(hold_en), .sample(sample), .trim(trim),
        .vdd(vdd), .temp(temp), .vref(vref)
    );

    int passed = 0;
    int failed = 0;

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    task automatic check(input string name, input real got, input real want, input real tolerance);
        bit pass;
        pass = magnitude(got - want) <= tolerance;
        if (pass)
            passed++;
        else
            failed++;
        $display("%-24s got %.9f want %.9f  %s", name, got, want, pass ? "PASS" : "FAIL");
    endtask

    // Output resistance and settled level, written out from the model's equations
    function automatic real output_ohms(input int code, input real celsius);
        real dt;
        dt = celsius - 27.0;
        return R3 * (1.0 + RES_TC1 * dt + RES_TC2 * dt * dt) + RTRIM0 * (1.0 + RTRIM0_TC1 * dt)
             + code * RLSB * (1.0 + RLSB_TC1 * dt);
    endfunction

    function automatic real settled(input int code, input real supply, input real celsius);
        real dt, current, rout, early;
        dt      = celsius - 27.0;
        current = (VBG + VBG_TC1 * dt + VBG_TC2 * dt * dt)
                / (R2 * (1.0 + RES_TC1 * dt + RES_TC2 * dt * dt))
                * (1.0 + SUPPLY_GAIN * (supply - 1.8));
        rout    = output_ohms(code, celsius);
        early   = EARLY_V * (1.0 + EARLY_TC1 * dt);
        return current * rout * (1.0 + 0.6 / early) / (1.0 + current * rout / early);
    endfunction

    real level, shared, opening, first_ms, hold_start;

    // Inputs move 5 ns off the model's 10 ns steps, so every interval holds a whole number of them
    initial begin
        #5;

        // Levels with hold_en low
        en = 1'b1;
        #20000;
        check("level_code16_27c", vref, settled(16, 1.8, 27.0), 1e-9);
        trim = 5'd5;
        vdd  = 1.9;
        temp = 85.0;
        #20000;
        check("level_code5_85c", vref, settled(5, 1.9, 85.0), 1e-9);
        trim = 5'd16;
        vdd  = 1.8;
        temp = 27.0;
        #20000;
        level = vref;

        // Entry: C_H shares the load's charge
        hold_en = 1'b1;
        #1;
        shared = level * LOAD_F / (LOAD_F + C_HOLD_F);
        check("charge_sharing", vref, shared, 1e-9);

        // Track: one time constant, then settled
        #9;
        sample = 1'b1;
        #(TRACK_TAU_NS);
        check("track_one_tau", vref, level - (level - shared) * $exp(-1.0), 1e-7);
        #30000;
        check("track_settled", vref, level, 1e-6);

        // S2 opening
        opening = vref;
        sample = 1'b0;
        #1;
        check("hold_step", vref - opening, HOLD_STEP_V, 1e-9);

        // Droop over 1 ms at 27 C and at 47 C, core off
        en = 1'b0;
        #9;
        hold_start = vref;
        #1000000;
        first_ms = vref;
        check("droop_1ms_27c", first_ms - hold_start, -DROOP_27 * 1e-3, 0.01 * DROOP_27 * 1e-3);
        temp = 47.0;
        #1000000;
        check("droop_1ms_47c", vref - first_ms, -4.0 * DROOP_27 * 1e-3, 0.04 * DROOP_27 * 1e-3);
        temp = 27.0;

        // Exit: the core wakes behind the open switches, then the pin joins it
        en = 1'b1;
        #20000;
        check("held_through_wake", vref, first_ms - 4.0 * DROOP_27 * 1e-3 - 2.0 * DROOP_27 * 1e-5, 1e-8);
        hold_en = 1'b0;
        #20;
        check("exit_level", vref, level, 1e-9);

        // Power-down with hold_en low, 100 steps through the output resistance into the load
        en = 1'b0;
        #1000;
        check("power_down_1us", vref,
              level * $exp(-100.0 * STEP_NS / (1e9 * LOAD_F * output_ohms(16, 27.0))), 1e-9);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "model_sim_tb failed");
        $finish;
    end

endmodule
